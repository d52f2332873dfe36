* katrace leakage of cells in the states that a design visits, one corner
{models}
{netlists}
.temp    {temp}
.option  {options} gmin=1e-15

* input rail
vhigh  high  0  {vdd}

* a copy of each cell in each state, on its own supplies, a flop's latch preset
{instances}

.control
set num_threads=1
tran 10p {stop} 0 1n
{reads}
quit
.endc
.end
