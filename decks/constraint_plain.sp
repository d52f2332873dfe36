* plain constraint deck of {cell} at {corner}: written apart from katrace's probe code, the start
* state from a first clock pulse and no preset, the kit's whole model section of the corner
.lib "{section}" {process}
.include "{netlist}"
.temp    {temp}
.option  method=gear reltol=1e-5

* supplies
vvpwr  vpwr  0  {vdd}
vvpb   vpb   0  {vdd}
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* clock and data, set by alter before each probe
vclk   clk   0  pwl(0 0 1e-9 0)
vd     d     0  pwl(0 0 1e-9 0)

xdut   {ports}  {cell}
cq     q     0  {load}

.control
set num_threads=1
{probes}
quit
.endc
.end
