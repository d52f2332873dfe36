* katrace transient of one cell, one corner
{models}
.include "{netlist}"
.temp    {temp}
.option  {options}

.param vdd      = {vdd}
.param t_first  = 1e-10
.param t_second = 1e-9
{params}

* supplies
vvpwr  vpwr  0  'vdd'
vvpb   vpb   0  'vdd'
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* inputs, low and high level of each edge
{inputs}

xdut   {ports}  {cell}

* output loads
{loads}

.control
set num_threads=1
{points}
quit
.endc
.end
