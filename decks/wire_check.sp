* katrace check of an RC tree against the wire solver
.include "{tree}"
.option  {options}

* source and driver
vsource  katrace_source  0               pwl(0 0 {ramp} {vdd})
rdriver  katrace_source  {root}          {resistance}

.tran {step} {stop} 0 {largest}

* 50% crossings
{crossings}

* energy of each resistor
.control
run
{energies}
quit
.endc
.end
