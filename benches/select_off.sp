* ib_ao2222_2 with every select low, then each select high in turn

.param vdd=1.2
* The source ramps run from 0 to 100 %, so 0.0966 ns from 20 to 80 % is 0.161 ns.
.param ramp={0.0966n/0.6}
.param load=11.5f

* Periods of tcyc over 7, 5, 3 and 1: all four data rise together at the start of each cycle
* and fall together in its middle, and switch apart in between.
.param tcyc=7n
.param pa={tcyc/7} pb={tcyc/5} pc={tcyc/3} pd={tcyc}

* phases
.param td=1n
.param toff={td+3*tcyc}
.param window=8n
.param settle=1n
.param tstop={toff+4*window}

VVDD vdd 0 {vdd}
VVSS vss 0 0

* data inputs
VA1 a1 0 PULSE(0 {vdd} {td} {ramp} {ramp} {pa/2-ramp} {pa})
VB1 b1 0 PULSE(0 {vdd} {td} {ramp} {ramp} {pb/2-ramp} {pb})
VC1 c1 0 PULSE(0 {vdd} {td} {ramp} {ramp} {pc/2-ramp} {pc})
VD1 d1 0 PULSE(0 {vdd} {td} {ramp} {ramp} {pd/2-ramp} {pd})

* selects, one high at a time after toff
VA2 a2 0 PULSE(0 {vdd} {toff} {ramp} {ramp} {window-ramp} {tstop})
VB2 b2 0 PULSE(0 {vdd} {toff+window} {ramp} {ramp} {window-ramp} {tstop})
VC2 c2 0 PULSE(0 {vdd} {toff+2*window} {ramp} {ramp} {window-ramp} {tstop})
VD2 d2 0 PULSE(0 {vdd} {toff+3*window} {ramp} {ramp} {window-ramp} {tstop})

XDUT a1 a2 b1 b2 c1 c2 d1 d2 x vdd vss ib_ao2222_2
CLOAD x 0 {load}

.tran 5p {tstop} 0 20p

* every select low
.meas tran x_off_max MAX v(x) from=0 to={toff}
.meas tran x_off_pct param='100*x_off_max/vdd'

* one select high, X follows its data
.meas tran x_on_a PP v(x) from={toff+settle} to={toff+window}
.meas tran x_on_b PP v(x) from={toff+window+settle} to={toff+2*window}
.meas tran x_on_c PP v(x) from={toff+2*window+settle} to={toff+3*window}
.meas tran x_on_d PP v(x) from={toff+3*window+settle} to={toff+4*window}
.meas tran x_on_pct param='100*min(min(x_on_a,x_on_b),min(x_on_c,x_on_d))/vdd'

* ngspice built with OpenMP runs two threads unless told otherwise
.control
set num_threads=1
.endc

.end
