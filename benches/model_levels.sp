* model levels: the inl bench's 11 DC inputs, each a windowed run of the whole IP with free hold nodes
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param differential=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common {differential/2}
vsignal_n inn_source inp_common {-differential/2}

.control
set num_threads=1
save v(array_outp) v(array_outn) v(hold) v(inp) v(inn) v(xdut.int_n) v(xdut.holdp) v(xdut.holdn)

* INPUT LEVELS
* As the inl bench runs them, each a fresh run from reset read at the first valid hold.
* That bench's core replica is left out, since it reaches into the core's nets and only
* copies node voltages for its headroom figure. Its nodes still take part in the time
* step control, so a level can differ from that bench's by up to about 50 uV.
let step = 0
foreach record inl_00.raw inl_01.raw inl_02.raw inl_03.raw inl_04.raw inl_05.raw inl_06.raw inl_07.raw inl_08.raw inl_09.raw inl_10.raw
  let level = -0.4 + 0.08 * step
  alterparam differential = $&level
  reset
  * the first valid hold falls at 121.2 ns
  tran 200p 125n
  write $record v(array_outp) v(array_outn) v(hold) v(inp) v(inn) v(xdut.int_n) v(xdut.holdp) v(xdut.holdn)
  let step = step + 1
end
.endc
.end
