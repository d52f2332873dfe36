* katrace leakage of one cell, one corner, in every input state
{models}
.include "{netlist}"
.temp    {temp}
.option  {options} gmin=1e-15

.param vdd      = {vdd}
{params}

* supplies
vvpwr  vpwr  0  'vdd'
vvpb   vpb   0  'vdd'
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* inputs
{inputs}

xdut   {ports}  {cell}

.control
set num_threads=1
{states}
quit
.endc
.end
