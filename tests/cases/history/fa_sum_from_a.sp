* katrace test case: fa_1 SUM rise as A falls from the operating point, B low, CIN high
{models}
.include "{netlist}"
.temp    {temp}
.option  reltol=1e-4

* supplies
vvpwr  vpwr  0  {vdd}
vvpb   vpb   0  {vdd}
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* A falls once, rail to rail, from the level the operating point starts at
va     a     0  pwl(0 {vdd} {start} {vdd} {end} 0)
vb     b     0  0
vcin   cin   0  {vdd}

xdut   a b cin vgnd vnb vpb vpwr cout sum  sky130_fd_sc_hd__fa_1

* both outputs carry the table's load
ccout  cout  0  {load}
csum   sum   0  {load}

.control
set num_threads=1
tran 0.5p {stop} 0 0.5p
meas tran slew trig v(sum) val={lower} rise=1 targ v(sum) val={upper} rise=1
quit
.endc
.end
