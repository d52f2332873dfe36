# katrace

katrace characterises a small standard-cell set on the sky130_fd_pr devices of the
sky130A kit with ngspice and writes Liberty that OpenSTA and Yosys read. Every
number in its libraries comes from its own ngspice runs. Each cell carries the name
of its twin in sky130_fd_sc_hd, whose ports, device sizes, area and table index it
takes, so that a netlist mapped onto the kit's names can be timed with katrace's
corners. OpenSTA's path delay and path energy are set against transistor-level runs
of the same design.

The cells are sky130_fd_sc_hd__inv_1, inv_4, inv_8, nand2_1, nor2_1, a22oi_1,
mux2_1 (on the project's own transmission-gate core), fa_1 (the mirror adder, two
outputs), einvp_1 (three-state, with enable and disable arcs) and dfxtp_1 (the
positive-edge flop, with CLK to Q, setup and hold, and the power of every clock and
data event), with timing, internal power of every side state, hidden power of the
input toggles that leave the outputs still, capacitance and leakage, at the corners
below.
The committed libraries are in `libs/`, one file for each corner. A 4-bit ripple adder
between flops, mapped onto these cells, placed and routed into a SPEF, is timed by
OpenSTA at each corner and simulated in ngspice with the cells' transistor netlists.
OpenSTA's worst path is held to ngspice within 10%, and the adder's energy per operation
under a fixed activity vector is held to ngspice part by part: the total within 10%, the
replay of the Liberty events within 5% of ngspice's internal part, switching within 10%
and leakage within 10% of itself (`doc/correlation.rst`).

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 |
| ss_125C_1v62 | ss | 1.62 | 125 |
| ff_n40C_1v95 | ff | 1.95 | -40 |

125 C is the upper edge of the device models' range, and nothing beyond it was
simulated. The three corners are the specification's, and no other crossing of
process, supply and temperature was characterised. They do not bound delay or energy
between them: slow devices at 1.62 V are slower at -40 C than at 125 C, and fast
devices at 1.95 V take more energy at 125 C than at -40 C. The method, the grids and
the measured figures are in `doc/characterisation.rst`, those of the flop in
`doc/flop.rst`, and the design review's faults with the tests that cover them in
`doc/design_review.rst`. A table that misses its bound is left out of the library and
listed in `signoff/pending` with its miss.

## Use

Set-up and characterisation of the whole set on a fresh machine, writing
`build/lib/CORNER/katrace__CORNER.lib`:

    bash tools/setup && .venv/bin/katrace

The whole set took 33,526 s of one core, 1 hour 19 minutes on 8 cores, in the run at
commit db7e748, 70% of it the flop's (`doc/characterisation.rst`, section 8.2).

Set-up and the tests:

    bash tools/setup && .venv/bin/python -m pytest -q tests

katrace runs from the checkout, whose `cells/` and `decks/` it reads.
`katrace --sample .ci/sample` characterises the cell-corners listed in that file
(a flop's line may end in `read-back-constraints`, which takes its setup and hold
tables from the committed library and characterises the rest afresh),
reads every other cell-corner back from the committed libraries in `libs/` (or
`--libs FOLDER`), and writes libraries of the whole set, as CI does.
`katrace --cells CELL --corners CORNER` characterises some cells again and
reassembles each library from the stored tables of the others, or with `--alone`
writes a library of those cells only. `--assemble` simulates nothing and writes the
libraries again from the stored tables. `--jobs N` limits the workers, which default
to the cores the process may use. `--publish libs` copies the written libraries into
`libs/`.

`katrace wire NETLIST --input NODE --resistance OHM --ramp NS --vdd V` solves an RC
tree (a SPICE netlist of R elements and grounded C elements) driven at NODE by a ramp
from 0 to V behind the driver resistance, and prints for each node the Elmore delay,
m2, the gamma fit and the 50% delay from the driven node and from the source, and the
energy of each resistor. `--spef FILE --net NAME` reads a `*D_NET` of a SPEF instead,
driven at the net's driver pin, `--at NS ...` adds the voltages at those times, and
`--json` prints the same figures as JSON. The method is in `doc/wire.rst`.

## Tools

katrace needs ngspice, OpenSTA (`sta`), Yosys, Icarus Verilog (`iverilog`, `vvp`) and the sky130A kit under
`PDK_ROOT`, as the machine provides them, and `signoff`, the project's sign-off
command:

    signoff run signoff/katrace.toml

Only a last line of SIGNOFF PASS is signed off. Items not built yet, and models
left out of a library, stand in `signoff/pending` with their reasons.

signoff runs katrace's own checks as benches, at each corner: internal power, output
and hidden, against fresh ngspice runs at unseen points (`python -m katrace.check.power`),
the three-state disable delay against fresh runs at unseen points
(`python -m katrace.check.disable`),
the flop's setup and hold against fresh bisections at unseen slews, and against a
plain deck written apart from the probe code at one grid point of each table
(`python -m katrace.check.constraint`),
the flop's supply energy over a sequence of clock cycles against the replay of its
Liberty events (`python -m katrace.check.sequence`),
rise plus fall internal energy against the twins' tables (`python -m katrace.check.twins`),
the wire solver's delays and energies against ngspice on a fixed set of RC trees, once for
all corners (`python -m katrace.check.wire`),
small designs of random logic and of registers mapped onto the library by Yosys
and ABC (`python -m katrace.check.mapping`, with the scripts in `yosys/`),
the hidden power groups of the written library, read without simulation
(`python -m katrace.check.groups`), and the gamma fit of a single RC
(`python -m katrace.check.gamma`). The last two let a planted fault in the writer or
the fit be caught in seconds. Each runs alone from the checkout with `--corner`, except
the wire and gamma checks, which no corner bears on, and the power, disable, constraint
and sequence checks also need `--header` (a deck header that loads the corner's models)
and `--vdd`.
The path bench (`python -m katrace.check.path`, with `--corner` and `--header`) maps the
adder (`tests/cases/adder4/`, `yosys/map_adder.ys`), writes its SPEF from the committed
placement, times it with the scripts in `tcl/`, writes and reads back its SDF, and runs
the whole design in ngspice (`decks/path.sp`). It prints the path delay both ways, each
stage, and each wire of the path three ways (OpenSTA, ngspice and the wire solver).
The energy bench (`python -m katrace.check.energy`, with `--corner` and `--header`) runs
the same netlist and SPEF under the activity vector `tests/cases/adder4/activity_short.txt`
(`--vector` for another) three ways: at gate level in Icarus on models that Yosys writes
from the library (`yosys/models.ys`), in ngspice with a supply meter on every instance and
a zero-volt source at every driver pin, and in OpenSTA's `report_power` on each run's VCD
(`tcl/power.tcl`). It replays the Liberty events that the ngspice run shows and takes
leakage from operating points of the states that each instance visits
(`decks/state_leakage.sp`). `python -m katrace.check.energy --full` runs the 36-cycle
vector `tests/cases/adder4/activity.txt` at every corner, on `libs/` and the kit's
models, the corners side by side, and writes each corner's tables under
`build/check/energy/CORNER`.
