# yokeqa

yokeqa asks whether a cell is a good library cell, beyond the kit's DRC and LVS. It has three QA decks (Euler path, drive sizing and pin access) for standard-cell libraries in IHP SG13G2, and a proof set, yq_hv, of 3.3 V cells drawn here on the kit's sg13_hv devices. The proof set is held to every check of `signoff` and to the decks, and it is characterised and routed in a real block.

The plan is built in steps, and signoff/pending lists every part that is not built yet.

## Set-up

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | builds every cell and view from source and runs `signoff run signoff/yokeqa.toml` whole |
| `make test` | runs `make`, then the project's own tests, and prints signoff/pending and signoff's verdict |
| `make qa` | runs the QA decks, `yokeqa check yq_hv` and `yokeqa check sg13g2_stdcell`, into build/qa |
| `make package` | runs `make qa`, builds the wheel, installs it into a fresh virtual environment in a folder outside the repository that build/package.folder names, runs it from a folder of its own there on the kit's library file by path and compares its report with the one of `make qa` (tests/test_package.py) |
| `make report` | runs `make qa` and writes the tables of the kit findings report, build/qa/sg13g2_stdcell/findings.rst, whose committed copy doc/kit_findings.rst includes |
| `make pictures` | draws each cell of the kit's library with a finding in any deck, from the report that `make qa` left, into build/qa/sg13g2_stdcell/pictures |
| `make block` | places and routes the test block with OpenROAD-flow-scripts on the yq_hv cells |
| `make picture` | draws build/block/6_final.gds as `make block` left it into build/block/6_final.png, with the kit's layer properties, and stops when that file is missing |
| `make antenna` | runs OpenROAD on the block's platform overlay over the 1 mm wire of the antenna test, before and after repair_antennas, into build/antenna |
| `make pin-access` | runs OpenROAD's pin_access on the kit's LEF, one instance of each cell on the tech LEF's tracks, into tests/fixtures/sg13g2_stdcell_pin_access.txt, which is committed and which CI does not rebuild |

CI runs .ci/run, which calls `make test`.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), KLayout, Magic, Netgen, ngspice, OpenROAD, Yosys and Icarus Verilog, with the IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. Python 3.11 or newer makes a virtual environment in build/venv with the packages of pyproject.toml (gdstk, klayout, networkx and pytest), all taken from PyPI.

## Running the decks in another library's CI

The decks are a Python package, yokeqa, with the KLayout scripts inside it. Another library's CI needs the wheel that `make package` builds (yokeqa-0.1.0-py3-none-any.whl, in the folder that build/package.folder names), KLayout's `klayout` command on the PATH, and one library file that describes its cells, written as doc/decks.rst describes. Paths in the file are read from the file's own folder, and environment variables such as `$PDK_ROOT` are expanded.

| command | what it does |
|---|---|
| `pip install yokeqa-0.1.0-py3-none-any.whl` | installs yokeqa, its decks and the packages of pyproject.toml |
| `yokeqa check PATH/TO/LIBRARY.toml --junit junit.xml` | runs the three decks on the library's cells from any folder, writes build/qa/NAME/report.json for the file's name and one JUnit test case for each deck and cell |

`yokeqa check` exits with one of three codes, which CI reads as the verdict.

| exit status | meaning |
|---|---|
| 0 | the run passed, with no undecided cell and, in gate mode, no finding |
| 1 | a finding in gate mode, or an undecided cell in either mode |
| 2 | a library file or a deck that cannot run, with the file named |

`yokeqa check FILE --cell NAME` judges one cell with its reference inverter.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run signoff/yokeqa.toml` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items, signoff/pending, with its reason.

## Routed block

block/ holds a combinational test block, yokeqa_block. It has a hand-instantiated part with one of each logic, tie and antenna cell, eight row-end cells, and a 16-bit comparator and parity datapath that Yosys maps onto the yq_hv cells alone. The tap script fixes the row-end cells at open row ends before tapcell, with no endcap, so that signoff's routed check sees their side overhangs. block/constraint.sdc holds every input-to-output path to a 6 ns virtual clock. `make block` assembles a platform overlay in build/block/platform from the kit's ihp-sg13g2 platform in `$FLOW_HOME` and the yq_hv views (block/overlay.py), runs OpenROAD-flow-scripts in build/block/run with OR_SEED 1 and one thread for each core, and copies 6_final.odb and 6_final.gds to build/block, where signoff's routed check reads them.

| item | value |
|---|---|
| die and core | 136.32 by 141.12 um, with a core of 100.8 by 100.8 um in 20 rows |
| cells in 6_final.odb of the block's flow on the tree that added release two | 108 NAND2, 52 buffers, 44 inverters, 27 NAND3, 19 AOI21, 13 OAI21, 8 NOR3, 6 AOI22, 6 NAND4, 3 OAI22, 3 antenna diodes, 2 tie-high, 1 tie-low, 110 taps and 522 fills (213 of eight sites, 85 of four, 122 of two and 102 of one), 924 in all |
| row ends | two each of yq_hv_inv_1, yq_hv_nand3_1, yq_hv_aoi21_1 and yq_hv_antenna_1, fixed (FIRM) at the open ends of ROW_8 to ROW_11, each kind in an R0 and in an MX row |
| taps | tapcell -distance 10, every site within 19.465 um of a tap of its row |
| run time on two cores | 55 s from synthesis to 6_final.gds, and 10.5 minutes for the whole of `taskset -c 0,1 make block` with the cells already built, 9.3 of them in the characterisation |


| path | contents |
|---|---|
| yokeqa/ | the QA decks' harness, which knows a library only through its library file |
| yokeqa/decks/ | the QA decks' KLayout scripts in Ruby, package data that the harness runs in batch |
| libraries/ | one file per library that the decks judge, yq_hv.toml, sg13g2_stdcell.toml and sg13g2_io.toml |
| cells/ | rule table, row template, drawing primitives, one generator and one schematic per cell, the LEF and library-file writers |
| char/ | the characteriser, which simulates the extracted cells and writes Liberty at tt and ss, and the Verilog writer |
| benches/ | the studies' ngspice benches, which signoff runs, the timing of the decks against the kit's DRC, and the OpenROAD run on the kit's LEF that gives the pin deck its second source |
| lef/, liberty/, verilog/ | the generated views, committed and compared with a fresh build by signoff |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, their inputs in tests/cases/, the committed output of other tools in tests/fixtures/ and the planted faults in tests/faults/ |
| doc/ | the row template, the characterisation, the studies, the QA decks and the project's design review table |
