ring_frequency: KTD ring started by Enable, frequency at the tap

xring enable out lead vring 0 ring_ktd
vring vring 0 {vdd}
venable enable 0 pwl(0 0 1n 0 1.05n {vdd})

* tap load, a minimum inverter standing in for the component sensor's tap buffer, which is not sized yet
xtapn tap out 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xtapp tap out vring vring sg13_lv_pmos w=0.3u l=0.13u ng=1

* a 10 ps step limit gives at least 100 steps per period up to 1 GHz
.tran 10p 80n 0 10p

* count ten periods after the first four, which hold the start-up
.meas tran start_s when v(out)={vdd/2} rise=5
.meas tran stop_s when v(out)={vdd/2} rise=15
.meas tran frequency_mhz param='10/(stop_s-start_s)/1e6'

* set the thread count with pre_set, because ngspice starts two OpenMP threads as it reads the circuit
.control
pre_set num_threads=1
.endc

.end
