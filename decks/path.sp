* katrace whole design, one corner
{models}
{netlists}
.temp    {temp}
.option  {options}

* supply
vsupply  vdd  0  {vdd}

* supply meters, one for each instance, and driver-pin sources, one for each net
{meters}

* clock and data inputs
{inputs}

* wires
{wires}

* instances
{instances}

.control
set num_threads=1
{tran}
{measures}
quit
.endc
.end
