# ugant

ugant is a small standard-cell library for IHP SG13G2 that clocks and evaluates all-N-transistor (ANT) dynamic logic on both clock edges, after the CANT adder paper (A 32-Bit Carry Lookahead Adder Design Using Complementary All-N-Transistor Logic). It holds the ANT stages, the clock cells that drive them and the tie cells of its own 12-track row, and an 8-bit tree carry-lookahead adder proves it in a routed block. Every cell uses the kit's 1.2 V `sg13_lv_nmos` and `sg13_lv_pmos` devices.

The layouts are drawn by hand in Magic (mag/) and the schematics written by hand in CDL (cdl/). The documents under doc/ are Row template (the numbers of the row and the rules behind them), Cells (sizes and how they were chosen) and Design review findings (each finding of the plan's review and where it is covered).

## Cells

| Cell | Pins | Function | State |
|---|---|---|---|
| CKINV2 | A, Y | Y = !A, clock inverter of drive 2 | drawn, drawn checks signed off |
| TAP | none | NWell tie to VDD, substrate tie to VSS | drawn, drawn checks signed off |

Every other cell of the library, the central block and the CLA block are listed in signoff/pending until they are built.

## Tools

You need these on the PATH, with `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`:

| Tool | Used for |
|---|---|
| Magic 8.3 with the kit's tech | layout, GDS and LEF views |
| netgen, KLayout with the kit's DRC deck, ngspice 45 | run by signoff |
| tclsh 8.6 with tcltest | the project's scripts and tests |
| GNU make | the build |
| `signoff` | the project's sign-off |

`signoff` judges the library. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in signoff/pending.

## Commands

Two commands set up and check a fresh machine:

    make        # build every view from source into build/
    make test   # run the project's checks and tests, then both signoff configurations

`make test` prints each step's wall time against its line of the CI budget. After a layout change, `make update` copies the rebuilt LEF views over the committed ones in lef/. CI runs `bash .ci/run`, which installs the Debian packages it needs, calls `make test` and prints the open items.

| Target | What it does |
|---|---|
| `make views` | GDS and LEF from Magic, the library LEF and the extracted netlists |
| `make access` | the Metal2 access check on the library LEF |
| `make tests` | every tcltest file, through tests/all.tcl |
| `make signoff-central` | `signoff run signoff/central.toml` |
| `make signoff-whole` | `signoff run signoff/ugant.toml` |

A test case that fails and stays in is listed in tests/known_misses, which CI prints. It does not fail CI.
