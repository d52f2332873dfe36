* katrace transient of one cell, one corner
{models}
.include "{netlist}"
.temp    {temp}
.option  {options}

* supplies
vvpwr  vpwr  0  {vdd}
vvpb   vpb   0  {vdd}
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* inputs, their edges set by alter before each transient
{inputs}

xdut   {ports}  {cell}

* output loads, set by alter before each transient
{loads}

* charge meters
{meters}

.control
set num_threads=1
{points}
quit
.endc
.end
