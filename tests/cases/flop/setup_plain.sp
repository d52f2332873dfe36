* plain deck of dfxtp_1 storing a rising D in three copies, a first clock pulse loading the low level
.lib "{models}" {process}
.include "{netlist}"
.temp    {temp}
.option  method=trap reltol=1e-4

.param vdd      = {vdd}
.param ramp     = {ramp}
.param centre   = 10n

* supplies
vvpwr  vpwr  0  'vdd'
vvpb   vpb   0  'vdd'
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* clock: a pulse that stores D low, then the edge under test with its 50% at centre
vclk   clk   0  pwl(0 0 1n 0 '1n+ramp' 'vdd' 3n 'vdd' '3n+ramp' 0 'centre-ramp/2' 0 'centre+ramp/2' 'vdd' 20n 'vdd')

* data of each copy: rises with its 50% the copy's offset before the clock's
vdf    df    0  pwl(0 0 'centre-{far}-ramp/2' 0 'centre-{far}+ramp/2' 'vdd' 20n 'vdd')
vds    ds    0  pwl(0 0 'centre-{setup}-ramp/2' 0 'centre-{setup}+ramp/2' 'vdd' 20n 'vdd')
vdt    dt    0  pwl(0 0 'centre-{short}-ramp/2' 0 'centre-{short}+ramp/2' 'vdd' 20n 'vdd')

xfar   clk df vgnd vnb vpb vpwr qf sky130_fd_sc_hd__dfxtp_1
xset   clk ds vgnd vnb vpb vpwr qs sky130_fd_sc_hd__dfxtp_1
xshort clk dt vgnd vnb vpb vpwr qt sky130_fd_sc_hd__dfxtp_1
cqf    qf    0  {load}
cqs    qs    0  {load}
cqt    qt    0  {load}

.control
set num_threads=1
tran 1p 14n
meas tran far_before   find v(qf) at=9n
meas tran set_before   find v(qs) at=9n
meas tran short_before find v(qt) at=9n
meas tran far_delay   trig v(clk) val={half} rise=2 targ v(qf) val={half} rise=last
meas tran set_delay   trig v(clk) val={half} rise=2 targ v(qs) val={half} rise=last
meas tran short_delay trig v(clk) val={half} rise=2 targ v(qt) val={half} rise=last
meas tran far_level   find v(qf) at=13.9n
meas tran set_level   find v(qs) at=13.9n
meas tran short_level find v(qt) at=13.9n
quit
.endc
.end
