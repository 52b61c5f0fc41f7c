op_energy: energy of one OP sample on the ring pin, start-up and stop plus settled power times the rest of the window

xdut enable clear reset q0 q1 q2 q3 vring vcount 0 sensor_op

* The latches make the operating point fail at some corners, so the supplies ramp up from 0 V with uic.
vring vring 0 pwl(0 0 1n {vdd})
vcount vcount 0 pwl(0 0 1n {vdd})
vreset reset 0 0
vclear clear 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)

* a 100 ns sample from 30 ns, and 25 ns for the last cycle to finish
venable enable 0 pwl(0 0 30n 0 30.05n {vdd} 130n {vdd} 130.05n 0)
.param window=100n
* T_EN_HIGH at the 1.2 V setting and T_EN_LOW at 0.9 V
.param enable_time='vdd > 1.05 ? 3.3u : 11u'

* The tighter tolerance lets the step control follow the ring at a 100 ps step limit.
.option reltol=1e-4
.tran 100p 155n uic

* the whole short sample, and the settled power over its last 70 ns
.meas tran charge_sample integ i(vring) from=29n to=155n
.meas tran charge_settled integ i(vring) from=60n to=130n
.meas tran settled_uw param='-charge_settled*vdd/70n*1e6'
.meas tran sample_pj param='-charge_sample*vdd*1e12'
.meas tran energy_pj param='(-charge_sample-charge_settled/70n*(enable_time-window))*vdd*1e12'

.control
pre_set num_threads=1
.endc

.end
