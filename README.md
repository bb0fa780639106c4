# lewtau

lewtau sizes, netlists, lays out and characterises differential ring oscillators on SKY130 (sky130A). Its central block is ring4, a four-stage ring of source-coupled delay cells with its own bias, an enable and a CMOS output buffer, built as a clock source for sensor chips from 1.62 V to 1.98 V and from -40 C to 125 C. The delay cell is sized by open-circuit time constants and Miller's theorem from ngspice operating points.

## 1. Set-up

Before the first build the machine needs the items below.

| item | requirement |
|---|---|
| Python | 3.11 as `python3.11` on PATH, or named by `make PYTHON_BASE=...` |
| tools | ngspice, Magic, netgen, KLayout and signoff on PATH (section 2) |
| kit | sky130A under $PDK_ROOT, with libs.tech/combined/sky130.lib.spice and libs.tech/magic/sky130A.magicrc |
| folder | every command is run from the repository root |
| network | PyPI, for the Python packages of the virtual environment |

On such a machine two commands build and check the project:

    make
    make check

`make` installs the package into a local virtual environment (.venv) and builds the netlists, the leaf layouts (delay cell, bias, output buffer and its dummy pair) and the ring4 layout tiled from them, and its last line names what it built. `make check` builds every layout and netlist from source, runs pytest, runs `signoff run signoff/ring.toml` whole and prints signoff/pending. Each sizer, study, pytest, the predictor tables and the floor plan print their core time (user and system CPU, ngspice included), and `lewtau times` prints the wall time of each sign-off check from its report, since signoff records core time only for its whole run. Both stop with a line that names the cause when PDK_ROOT is unset or the kit lacks one of the files above.

The wall times below were measured on 2026-12-25 and 2026-12-26 on this 8-core machine with an empty HOME, each from a fresh clone of the commit named.

| command | commit | wall time |
|---|---|---|
| make | a591690 | 33 s, most of it the virtual environment from PyPI |
| make check, as .ci/run calls it, virtual environment included | bb244d1 | 1236 s (6016 s of user CPU time), of which the sign-off takes 667 s and its spec check on the extracted ring4 641 s |

## 2. Tools

The project needs the tools below on PATH, with the sky130A kit under $PDK_ROOT.

| tool | use |
|---|---|
| ngspice 45 | operating points, studies and benches |
| Magic 8.3 | leaf layouts from the kit's device generators, extraction |
| netgen | LVS, through signoff |
| KLayout | DRC with the kit's deck, through signoff |
| signoff | the project's sign-off |

`signoff` is the project's sign-off command. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not yet met or built.

The Python packages are numpy, scipy, sympy, spicelib, jinja2, klayout and pytest, all installed by `make` from PyPI. ngspice runs in batch through spicelib, and the ring and loop waveforms are written as ngspice raw files and read with spicelib. The records that the decks print are parsed by lewtau.spice, because spicelib reads the logs of LTspice and QSPICE only.

## 3. Targets

The Makefile targets below build and check the project. Each builds what it needs from source.

| target | what it does |
|---|---|
| make | virtual environment, netlists, the leaf layouts and the ring4 layout |
| make check | netlists, layouts, the guard-ring rule, the floor plan and the sized designs rebuilt from source, pytest, the studies, the predictor tables, `signoff run` whole, and signoff/pending |
| make guard | runs the guard-ring rule (rules/guard_ring.py) on every leaf layout and fails when a protected group's innermost ring is open, encloses another device, lies over 1 um away or misses its supply |
| make floorplan | prints the ring4 floor plan from the leaf layouts and judges its outline against the area row |
| make size | sizes the delay cell from ngspice operating points and the MiM record designs/ring4_mim.toml into designs/delay_cell.toml |
| make mim | runs the osc bench at tt on the extracted ring4, reads the wiring of each ring node and adds the run to designs/ring4_mim.toml; exits 3 when the run misses 100 MHz +/-3% |
| make size-bias | sizes the bias cell into designs/bias.toml |
| make size-buffer | sizes the output buffer against the ring frequency into designs/out_buffer.toml |
| make study | the ideal-tail ring study at tt, ss and ff on the extracted delay cell, the bias studies (operating points, loop stability, power-up with 5 seeds, replica offset), the buffer study, the enable, power-up and reltol studies of ring4, and the supply-current budget |
| make power-up-slow | ring4 from a 100 us supply ramp at 125 C, 1.62 V with EN high, nominal and with mismatch seed 33 (outside CI) |
| make power-up | the bias power-up study with 30 mismatch seeds |
| make resistor-tc | the drift of the extracted ring4 at tt with the res_xhigh_po body as ngspice simulates it and with the kit's stated coefficients (outside CI) |
| make predict | the common-source stage against an ngspice .ac run, and the ring predictor table for N = 2 to 6 |

## 4. Command line

The targets call the `lewtau` command, which has one command a step of the flow and one subcommand a cell. `lewtau COMMAND --help` and `lewtau COMMAND CELL --help` give the arguments, defaults and corners.

| command | cells | what it does |
|---|---|---|
| lewtau size | delay-cell, bias, out-buffer, mim | sizes a cell from ngspice operating points into its design file; mim adds a transient run of the extracted ring4 to the MiM record |
| lewtau netlist | delay-cell, ring-core, bias, out-buffer, ring, nodeset | writes a subcircuit from its design file into cells/ |
| lewtau layout | delay-cell, bias, out-buffer, out-buffer-dummy, ring, ideal-supplies | writes the Magic script that draws a leaf and writes its GDS; ring tiles ringN from the leaf GDS; ideal-supplies joins the VDD and VSS pieces of the extracted ring4 for the netlist that the benches simulate and exits 1 when a placement rule fails |
| lewtau floorplan | ring | prints the block floor plan of ringN from the leaf GDS and exits 1 when its outline is over the area row |
| lewtau ring | predict, factor | declared ring predictions at a corner, and the large-signal factor F(m) |
| lewtau study | ring4-ideal-tail, capacitance, bias, buffer, enable, budget, resistor-tc | runs an own study and prints its table |
| lewtau predict | | prints the predictor proof tables against ngspice |
| lewtau times | | prints the wall time of each sign-off check from its report.json |

The package is laid out by the steps of the flow, and a module imports only its own step and those below it (tests/test_imports.py holds the order).

| step | package |
|---|---|
| base | lewtau.kit, lewtau.files |
| schematic | lewtau.schematic |
| operating points | lewtau.spice |
| analysis | lewtau.analysis |
| ring predictor | lewtau.ring |
| measurement | lewtau.measure |
| sizing | lewtau.sizing |
| netlist | lewtau.netlist |
| layout | lewtau.layout |
| study | lewtau.study |

## 5. Documents

The design documents are in doc/: ring4 with its buffer, enable, floor plan, layout and results on the schematic and after extraction (ring.rst), the sign-off benches and the planted faults (benches.rst), the delay cell (delay_cell.rst), the bias (bias.rst), the buffer layout (out_buffer_layout.rst), the stage analysis and its proof (analysis.rst), the ring predictor (predictor.rst), and the project's table of the design review (design_review.rst). The specification's limits are copied unchanged into signoff/ring.limits.toml.
