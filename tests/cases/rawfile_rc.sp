* rawfile_rc
* 1 kOhm and 1 pF give a 1 ns step response and a 159 MHz pole for the raw file reader
V1 in 0 PULSE(0 1 1n 10p 10p 20n 40n) AC 1   $ step at 1 ns, high past the 10 ns record
R1 in out 1k                                  $ 1 ns with C1
C1 out 0 1p                                   $ 159 MHz pole with R1
.control
set num_threads=1
tran 10p 10n
write rc_tran_binary.raw time v(in) v(out) i(v1)
set filetype=ascii
write rc_tran_ascii.raw time v(in) v(out) i(v1)
ac dec 10 1meg 10g
write rc_ac_ascii.raw frequency v(out)
set filetype=binary
write rc_ac_binary.raw frequency v(out)
setplot tran1
write rc_two_plots.raw v(out) ac1.v(out)
.endc
.end
