* clamp: full-scale input, hold nodes while CLAMP is high
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0.2
vsignal_n inn_source inp_common -0.2

.control
set num_threads=1
save v(hold) v(vref) v(xdut.clamp) v(xdut.holdp) v(xdut.holdn) v(xdut.gate)

* BOOSTER AND CLAMP SWITCH NETS FOR THE STRESS CHECK
save v(vdda) v(xdut.xboost.boosten) v(xdut.xboost.boostmid) v(xdut.xboost.bot) v(xdut.xboost.botdown)
save v(xdut.xboost.botdownb) v(xdut.xboost.casc) v(xdut.xboost.clampb) v(xdut.xboost.clampbuf)
save v(xdut.xboost.downmid) v(xdut.xboost.holdmid) v(xdut.xboost.late1) v(xdut.xboost.late1mid)
save v(xdut.xboost.lift) v(xdut.xboost.liftgate) v(xdut.xboost.liftmid) v(xdut.xboost.passen)
save v(xdut.xboost.passenb) v(xdut.xboost.passenmid) v(xdut.xboost.passfastmid) v(xdut.xboost.pdrive)
save v(xdut.xboost.pgate) v(xdut.xboost.pullb) v(xdut.xboost.pullmid) v(xdut.xboost.release)
save v(xdut.xboost.releaseb) v(xdut.xboost.top) v(xdut.xboost.logic) v(xdut.xboost.boot) v(xdut.xboost.clampin)
tran 50p 150n
write clamp.raw v(xdut.holdp) v(xdut.holdn) v(vref) v(xdut.clamp) v(hold)
write clamp_nodes.raw all
.endc
.end
