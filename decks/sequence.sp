* katrace sequence of one flop, one corner, in one transient
.include "{header}"
.include "{netlist}"
.option  {options}

* supplies
vvpwr  vpwr  0  {vdd}
vvpb   vpb   0  {vdd}
vvgnd  vgnd  0  0
vvnb   vnb   0  0

* clock and data
{inputs}

xdut   {ports}  {cell}

* output load, returned to VGND behind its source
{loads}

* charge meters
{meters}

.control
set num_threads=1
{tran}
{measures}
quit
.endc
.end
