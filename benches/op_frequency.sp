op_frequency: OP ring inside the OP sensor, started by Enable, frequency at OUT

xdut enable clear reset q0 q1 q2 q3 vop vop 0 sensor_op

* The latches make the operating point fail at some corners, so the supply ramps up from 0 V with uic.
vop vop 0 pwl(0 0 1n {vdd})
vreset reset 0 0
vclear clear 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
venable enable 0 pwl(0 0 10n 0 10.05n {vdd})

* a 20 ps step limit gives at least 80 steps per period up to 600 MHz
.tran 20p 45n uic

* count eight periods after the first three, which hold the start-up
.meas tran start_s when v(xdut.out)={vdd/2} rise=4
.meas tran stop_s when v(xdut.out)={vdd/2} rise=12
.meas tran frequency_mhz param='8/(stop_s-start_s)/1e6'

.control
pre_set num_threads=1
.endc

.end
