# yokeqa

yokeqa asks whether a cell is a good library cell, beyond the kit's DRC and LVS. It has three QA decks (Euler path, drive sizing and pin access) for standard-cell libraries in IHP SG13G2, and a proof set, yq_hv, of 3.3 V cells drawn here on the kit's sg13_hv devices. The proof set is held to every check of `signoff` and to the decks, and it is characterised and routed in a real block.

The plan is built in steps, and signoff/pending lists every part that is not built yet.

## Set-up

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | builds every cell and view from source and runs `signoff run signoff/yokeqa.toml` whole |
| `make test` | runs `make`, then the project's own tests, and prints signoff/pending and signoff's verdict |

CI runs .ci/run, which calls `make test`.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), KLayout, Magic, Netgen, ngspice and OpenROAD, with the IHP SG13G2 kit under `$PDK_ROOT`. Python 3.11 or newer makes a virtual environment in build/venv with the packages of pyproject.toml (gdstk, klayout, networkx and pytest), all taken from PyPI.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run signoff/yokeqa.toml` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items, signoff/pending, with its reason.

## Layout

| path | contents |
|---|---|
| cells/ | rule table, row template, drawing primitives, one generator and one schematic per cell, the LEF writer |
| char/ | the characteriser, which simulates the extracted cells and writes Liberty at tt and ss, and the Verilog writer |
| lef/, liberty/, verilog/ | the generated views, committed and compared with a fresh build by signoff |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the row template, the characterisation, the studies and the project's design review table |
