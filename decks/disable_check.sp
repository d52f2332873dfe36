* katrace check of three-state disable delay, one cell, one corner
.include "{header}"
.include "{netlist}"
.option  {options}

* supplies
vvpwr  vpwr  0  {vdd}
vvpb   vpb   0  {vdd}
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* inputs, set by alter before each transient
{inputs}

xdut   {ports}  {cell}

* output loads
{loads}

* pulls of three-state outputs towards the rail opposite the driven level
{pulls}

.control
set num_threads=1
{runs}
quit
.endc
.end
