* katrace check of internal energy, one cell, one corner
.include "{header}"
.include "{netlist}"
.option  {options}

* supplies
vvpwr  vpwr  0  {vdd}
vvpb   vpb   0  {vdd}
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* inputs, their edges set by alter before each transient
{inputs}

xdut   {ports}  {cell}

* output loads, returned to VGND behind its source
{loads}

* presets of three-state outputs, set by alter before each transient
{presets}

* charge meters
{meters}

.control
set num_threads=1
{runs}
quit
.endc
.end
