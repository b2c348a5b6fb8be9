# Model sweep runs

`make sweeps` runs the model bench's block simulations at tt, sweeps the class-E model over the drain supply, the gate duty and the capacitance code, and runs the transistor core with both codes held at three drain supplies. It writes vdrain.csv, duty.csv and shunt.csv here (generated files; each names its run in its first line) and adds a line below for every run, failed runs included.

| Date | Revision | Result |
|---|---|---|
| 2026-12-23 | 67ab590 with local changes | passed, CSV files renewed |
| 2026-12-24 | c916163 | passed, CSV files renewed |
