second measurement of ring_ktd at tt 27 C, falling edges over 20 periods
.lib cornerMOSlv.lib mos_tt
.include ../../netlist/ring_ktd.spice
.temp 27
xring enable out lead vring 0 ring_ktd
vring vring 0 1.2
venable enable 0 pwl(0 0 1n 0 1.05n 1.2)
xtapn tap out 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xtapp tap out vring vring sg13_lv_pmos w=0.3u l=0.13u ng=1
.tran 5p 60n 0 5p
.meas tran t_a when v(xring.n3)=0.6 fall=4
.meas tran t_b when v(xring.n3)=0.6 fall=24
.meas tran f_mhz param='20/(t_b-t_a)/1e6'
.control
pre_set num_threads=1
.endc
.end
