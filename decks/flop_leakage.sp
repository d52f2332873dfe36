* katrace leakage of one flop, one corner, in every stored state
{models}
.include "{netlist}"
.temp    {temp}
.option  {options} gmin=1e-15

* a copy of the cell in each state, on its own supplies, its latch preset
{instances}

.control
set num_threads=1
tran 10p {stop} 0 1n
{reads}
quit
.endc
.end
