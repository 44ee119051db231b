# elkpixsize

## 1 Overview

elkpixsize sizes transistors by the gm/ID method, in Tcl, and proves the method on a Time-over-Threshold (ToT) pixel channel with in-pixel threshold trim. The process is IHP SG13G2 at 1.2 V, with the devices sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd. The sign-off command `signoff` judges every layout and every specification row after extraction. The charge-sensitive amplifier (CSA) is the first cell through sign-off. Every transistor of the CSA, the column bias and the leakage loop is sized by a gm/ID request.

## 2 Channel

The channel holds the blocks below.

| Block | Circuit |
| --- | --- |
| CSA | NMOS self-cascode gain stage with a PMOS current-source load, feedback capacitor Cf and discharge transistor MF |
| Bandwidth limit | C_BW, switched onto the CSA output by a CMOS switch on pin BWLIM |
| Leakage loop | Low-power OTA comparing OUT and IN, each behind a long-NMOS low pass, with stacked gain clamps, steering a PMOS ML into the CSA input through a subtraction stage and a long-NMOS low pass, with a reset switch on pin LEAK_RST, pulsed at every power-up and again after the detector leakage rises |
| Pre-comparator | PMOS-input differential pair, CSA output against VTH, with diode-connected NMOS loads |
| Trim DAC | 5-bit binary-weighted NMOS current cells steered into the pre-comparator loads, zero at code 15 |
| Comparator | NMOS differential pair with a PMOS mirror load |
| Output inverter | CMOS inverter on its own supply VDDD |
| Column bias | Periphery cell giving VF through a replica of the CSA core drawn as 16 copies, with VBP_CSA and VF decoupled, and the bias voltages of the other blocks |

## 3 Design flow

Each cell is built in one direction, from its sizing requests to its sign-off.

    sizer/tables.tcl (ngspice, one run a table)  ->  build/tables/MODEL_CORNER_TEMP.db
    build/tables                                 ->  sizer/lookup.tcl, doc/curves/*.png
    design/CELL.tcl + build/tables               ->  build/sizes/CELL.csv, build/sizes/CELL.op.csv
    netlists/CELL.spice + build/sizes/CELL.csv   ->  build/netlists/CELL.spice
    layout/CELL.py + build/sizes/CELL.csv        ->  build/gds/CELL.gds
    build/netlists + build/gds + benches         ->  signoff run signoff/pixel.toml

A design file holds one request a transistor (device type, L, gm/ID, gm or VGS, drain current, VDS and VSB at the channel's operating point) and fixed lines for switches and capacitors. The sizer answers each request from the gm/ID tables with W, fingers, finger width, VGS, gm, gds, cgg and fT, and doc/sizer.rst describes the tables, the requests and the invariant check. A drawn device that misses its request's gm/ID or gm by more than 5 %, or its VGS by more than 10 mV, is refused, and the size run gives every refusal of a design file at once with its file and line. The tables also answer a designer's own lookups, `tclsh sizer/lookup.tcl KIT TABLES FIELD VALUE ...`, and doc/sizer.rst walks a new cell from its design file to its netlist. The size table is the one source of device sizes for both the netlist and the layout, so LVS sees no drift between them. Its columns are listed below.

| Column | Meaning |
| --- | --- |
| instance | Name of the placeholder `{{NAME}}` in the netlist template |
| model | Kit device, one of sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd |
| w_um, l_um | Total width and length in um |
| fingers | Number of fingers |
| finger_w_um | Finger width, equal to W over fingers |
| count | Number of repeated devices |

A device with a count above one is written as that many instance lines, NAME_1 to NAME_n, and never with m=.

## 4 Repository

The folders below hold the sources. Every product goes to build/, which is never committed.

| Folder | Contents |
| --- | --- |
| sizer/ | Tcl gm/ID table generator, sizer, lookup, curve plotter, invariant check, design-file commands, size tables and netlist template filler |
| design/ | Sizing requests of each cell as Tcl design files |
| netlists/ | SPICE templates of each cell |
| layout/ | KLayout Python scripts, one for each cell, reading the size tables |
| benches/ | ngspice decks named after the sign-off benches, and design-aid decks |
| signoff/ | pixel.toml, the locked copy pixel.limits.toml, and pending |
| tests/ | tcltest suites, their runner, own inputs in tests/cases and the listed misses |
| .ci/ | The CI script |

## 5 Set-up

### 5.1 Tools

The project needs the tools below on PATH.

| Tool | Used for |
| --- | --- |
| Tcl 8.6 with tcllib | Sizer, tests |
| gnuplot | `make curves` |
| ngspice | Benches |
| KLayout | Layout scripts, DRC |
| Magic, Netgen | Extraction, LVS |
| signoff | Sign-off |
| make, patch, git | Build, sign-off fault patches, CI |

The Debian packages that the project uses are installed by the line below, which `.ci/run` also runs. libsqlite3-tcl is the SQLite binding that the sizer reads its tables with. ngspice, KLayout, Magic, Netgen and signoff come with the machine, and `.ci/run` checks that they are on PATH.

    apt-get install -y tcl tcllib make patch rsync git libsqlite3-tcl gnuplot-nox

The kit is read from `$PDK_ROOT/ihp-sg13g2`, and PDK_ROOT falls back to /opt/pdk. The Makefile sets PDK to ihp-sg13g2 itself, whatever the shell holds, and every deck that the project runs gets a .spiceinit of its own with one thread. A deck of a user's own, run outside make, needs PDK=ihp-sg13g2 in its environment and the kit's libs.tech/ngspice/.spiceinit beside it with `set num_threads=1` added, since ngspice otherwise takes every core. The 12 tables take 953 MB under build/tables.

### 5.2 Commands

Two commands do the whole job on a fresh checkout.

| Command | Result |
| --- | --- |
| `make` | Builds every gm/ID table, size table, netlist and layout into build/, runs `make check-invariant` and `signoff run signoff/pixel.toml`, and fails when either fails |
| `make test` | Builds the tables and netlists and runs every tcltest file through tests/run.tcl |

Both share the machine's cores through one setting. JOBS, by default the number of cores, sets the tables built at once, the `-j` that make passes to `signoff run`, and the sample runs of tests/spread.test, which make passes on. `make JOBS=2` holds the whole job to two cores. On a clean clone of commit becfbd5, held to two cores with `taskset -c 0,1` and an empty HOME, `.ci/run` took 13 min 2 s. Of that, `make test` took 423 s with the 12 tables, and `make` took 356 s with `make check-invariant` and the whole sign-off.

The other targets build one stage each.

| Target | Products |
| --- | --- |
| `make tables` | The 12 gm/ID tables in build/tables/, one ngspice run a core |
| `make sizes` | build/sizes/CELL.csv and the operating points in build/sizes/CELL.op.csv |
| `make check-invariant` | Compares every sized device with a lone-device ngspice point at six corners and temperatures, and rewrites the sizer:invariant rows of signoff/pending |
| `make curves` | The committed gm/gds, ID/W and fT curves against gm/ID in doc/curves/ |
| `make netlists` | build/netlists/CELL.spice |
| `make layouts` | build/gds/CELL.gds |
| `make signoff` | build/signoff/pixel/ |
| `make behavioural` | The behavioural CSA deck at six corners, in build/behavioural/ |
| `make behavioural-loop` | The behavioural CSA deck with the leakage OTA's pair at ss, -20 C and tt, 27 C, in build/behavioural_loop/ |
| `make alternatives` | The csa's M1 and M2 alternatives weighed on the schematic at ss, -20 C, in build/study/alternatives/ |
| `make tot-spread` | ToT spread at 15000 e- over 40 mismatch samples, whole and by part, in build/study/tot_spread/ |
| `make loop` | The leakage loop at six corners, the two-hit transient, the gain it costs, its noise share and the power-up run, in build/loop/ |
| `make budget` | Times the charge bench and a 1 us ToT run on the extracted CSA, in build/budget/ |
| `make crossings` | Runs the drawn cells' shortest benches at the corner crossings and writes doc/crossings.rst |
| `make bwlim-step` | Measures the step on the CSA output when BWLIM switches, on the extracted CSA, in build/study/bwlim_step/ |
| `make noise` | ENC of the extracted CSA with the column bias at six corners, its split by device and the column's share, in build/noise/run/ |
| `make views` | Regenerates the committed layout pictures in views/ |
| `make bench-sizer` | Times the ngspice runs and the imports of every table on two cores and 1000 requests, and writes the figures into doc/sizer.rst |
| `make clean` | Removes build/ |

A new cell is added to CELLS in the Makefile, with its design file and netlist template under the same name, and to DRAWN once its layout script exists.

## 6 Tests

tests/run.tcl runs every tests/*.test file, prints the result of each file and closes with the line `N passed, N failed`. It fails when a test fails, is skipped or a file ends without its summary. A test that is known to fail stays in the suite and is listed in tests/misses with its reason. A listed miss does not fail the run, and a listed miss that passes again must be removed from the list. The failed count of the closing line includes the listed misses, so a run that passes can still close with `N failed`, and the line `listed misses: N` above it says how many of them are listed.

## 7 Sign-off

The last line of `signoff run signoff/pixel.toml` gives the verdict. Only a last line of SIGNOFF PASS is signed off. What is not met yet stands in signoff/pending, one row for each item with its reason, and is still run and printed. The report is build/signoff/pixel/report.json.

## 8 Status

The CSA is the only drawn cell. The column bias and the leakage loop are sized by requests and netlisted from their templates, and are not drawn. The table below gives the sign-off figures of `signoff run -j 3 signoff/pixel.toml` on the tree that became commit a14e0d0 (doc/csa.rst section 3), which ended SIGNOFF OPEN.

| Item | Result |
| --- | --- |
| DRC, LVS, R/C extraction (Magic) of csa | Clean, 11 devices and 7 ports match |
| csa area | 443.16 um2 |
| charge_gain on the extracted csa, 3 corners, 2 temperatures, both BWLIM | 17.89 to 20.94 mV/ke-, at least 15 required |
| csa_headroom, the project's row at 15000 e- | 145.6 to 265.5 mV, at least 100 required |
| charge_gain_mismatch, the project's row, 40 fixed-seed samples at 12 points | 17.17 to 21.88 mV/ke-, at least 15 required |
| Drawn Cf doubled fault | Caught at 5 of 12 points, 13.92 to 16.28 mV/ke- |
| Effective Cf doubled fault | Caught at 12 of 12 points, 11.54 to 13.63 mV/ke- |
| Sizer reads PMOS tables for NMOS fault | Caught by `make check-invariant` |
| `make check-invariant` in `.ci/run` on commit becfbd5, the devices of csa, column_bias and leakage_loop and 9 trials at 6 corners and temperatures | 246 points, no miss, worst error 8.3 % (gm of trial NARROW_P at ff, -20 C) |

The design aids below give the figures of the issue's targets that signoff does not judge. Each names its datasheet.

| Target | Result | Document |
| --- | --- | --- |
| csa headroom at the corner crossings | At least 123.6 mV | doc/crossings.rst |
| ToT spread at 15000 e-, 40 samples at tt, 27 C, loop in | 10.79 % rms against at most 10 %, input device 7.90 %, pending | doc/tot_spread.rst |
| ENC of the extracted csa alone, six corners, both BWLIM | 99.4 to 128.7 e- at OUT, 73.1 to 86.3 e- behind a 30 ns pole, column 0.2 % of the noise power | doc/noise.rst |
| Noise poles of VBP_CSA and VF in the column bias | 12.7 to 46.4 kHz and 48.5 to 68.1 kHz | doc/column_bias.rst |
| Leakage loop, 0 to 10 nA at six corners | DC loop gain 75.6 to 387, OUT - IN -0.93 to +0.38 mV, 820 Hz at ff, 27 C, margin at least 67.9 degrees, pending for the gain's margin at ss, -20 C | doc/leakage_loop.rst |
| Two hits 50 us apart at 10 nA, ff, 27 C and ss, -20 C | Second ToT 0.15 % and 0.18 % under the first | doc/leakage_loop.rst |
| Loop's share of the ENC at tt and ff, 27 C, both BWLIM | At most 0.92 % against 5 % | doc/leakage_loop.rst |
| Power-up at ss, -20 C with 10 nA, one pixel on the column bias, LEAK_RST high for 1 ms | OUT 2.67 mV from its baseline at 10 ms against 5 mV, 640 mV without the reset | doc/leakage_loop.rst |
| Gain lost to the loop | At most 1.96 % | doc/leakage_loop.rst |

Every other row, cell, fault and part stands in signoff/pending with its reason. The documents are below.

| Document | Contents |
| --- | --- |
| doc/sizer.rst | gm/ID tables, requests, interpolation, invariant check, benchmark, curves, lookup and a worked new cell |
| doc/curves/ | gm/ID curves of both devices at tt, 27 C, generated by `make curves` with sizer/curves.tcl |
| doc/csa.rst | CSA datasheet, headroom, alternatives weighed, BWLIM step, faults, behavioural proof and hand calculation |
| doc/column_bias.rst | Column bias datasheet, replica, bias voltages and decoupling at six corners |
| doc/noise.rst | Noise design aid of the extracted csa with the column bias, from the runs of `make noise` |
| doc/leakage_loop.rst | Leakage loop datasheet, corner, two-hit, gain-loss, noise and power-up runs, and the attempts at its DC gain |
| doc/behavioural_loop.rst | Behavioural CSA deck with the leakage OTA's pair |
| doc/tot_spread.rst | ToT spread over mismatch and its split by part |
| doc/crossings.rst | CSA at the corner crossings, generated by `make crossings` |
| doc/budget.rst | Run times and the sign-off run budget |
| doc/design_review.rst | Findings of the design reviews and their coverage |
| views/csa.png | Picture of the csa layout, generated by `make views` with layout/view.py |
