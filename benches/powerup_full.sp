hemwin powerup_full: slow VDD ramp with PD low, sequencer starting at its terminal count

.include $ROOT/benches/hemwin_fixture.inc
.include $ROOT/benches/powerup_supply.inc
.include $ROOT/benches/powerup_vfb.inc

* Sequencer state at the first time point, set on the slave latches of its flip-flops
* (VALID xu21, count bits 0 to 3 xu35, xu30, xu40, xu47 in build/logic/hemwin_logic.spice).
* The post script reads the state back and fails the run if it is not the one named here.
.ic v(xdut.xlogic.xu21.a_1108_47#)=1.3 v(xdut.xlogic.xu21.a_1283_21#)=0
+ v(xdut.xlogic.xu35.a_1108_47#)=0 v(xdut.xlogic.xu35.a_1283_21#)=1.3
+ v(xdut.xlogic.xu30.a_1108_47#)=1.3 v(xdut.xlogic.xu30.a_1283_21#)=0
+ v(xdut.xlogic.xu40.a_1108_47#)=0 v(xdut.xlogic.xu40.a_1283_21#)=1.3
+ v(xdut.xlogic.xu47.a_1108_47#)=1.3 v(xdut.xlogic.xu47.a_1283_21#)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(pd) v(vfb) v(xdut.p1e) v(xdut.p1eb) v(xdut.biasok) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid) v(xdut.xlogic.count_0) v(xdut.xlogic.count_1) v(xdut.xlogic.count_2) v(xdut.xlogic.count_3)
tran 1n 1.8u
wrdata codes.txt v(vdd) v(clk) v(pd) v(vfb) v(xdut.p1e) v(xdut.p1eb) v(xdut.biasok) v(err0) v(err1) v(err2) v(err3) v(err4) v(valid) v(xdut.xlogic.count_0) v(xdut.xlogic.count_1) v(xdut.xlogic.count_2) v(xdut.xlogic.count_3)
rusage time
.endc
.end
