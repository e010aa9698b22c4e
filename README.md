# kahshelf

kahshelf is a class-A log-domain current-mode shelving filter for a hearing-aid
chip on IHP SG13G2. It lifts the band below about 1 kHz by 5 dB against the band
above 3 kHz, from 23 uW, and routes the input, either state or the output to one
test pad for the production tester. The core is a two-state log-domain filter
with subthreshold sg13_lv devices in source-coupled mode and cap_cmim
integrating capacitors. Its corner frequencies are set by a 5-bit tuning DAC from
a PTAT reference.

```
            ibias        iref      dac_code[4:0] test_en test_sel[1:0] rst_n
              |            |              |            |
          bias_gen     tuning_dac <-- test_decoder ----+
              |            | I_tun1, I_tun2 (x2)       |  channel enables
 iin --> conveyor --> logcore ------------> output_mirror --> iout
  |        I_DC-i_in   | V1  | V2                 | test leg
  |                    |     |                    |
  +---------------- test_mux (four T-switches) ---+
                           |
                        test_pad (rsil, ESD diodes, bond pad) --> tpad
```

The filter gives `iout = I_DC - H(s) i_in` with
`H(s) = (w2/2)(s + 2 w1)/((s + w1)(s + w2))`, so its DC gain is 1, its shelf has
a pole at w1 and a zero at 2 w1, and w2 is the upper band edge. At mid code
(16) a fit of H(s) from 20 Hz to 20 kHz to the extracted circuit at tt gives
f1 = 0.87 kHz and finds no upper corner below 200 kHz. Above 20 kHz the response
falls 3 dB below its 6 kHz gain at 56 kHz (run named below).

## Results

The core (logcore) is drawn, and every row below runs on its extracted netlist with
the other blocks as schematic and the decoder as the kit's standard cells. The
figures are from `signoff run` on the circuit of commit 368acd2, which ended in
SIGNOFF PASS on signoff/logcore.toml and in SIGNOFF OPEN on signoff/shelf.toml,
with only project rows open. The two loop rows are from the loop bench run again
at commit f0bbbba, whose seeds moved no margin by more than 0.2 deg. The corners are those of
the specification (tt 1.2 V 27 C; slow ss 1.08 V 0 C; fast ff 1.32 V 70 C), and
the mismatch rows take 20 fixed-seed samples at tt.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Whole-circuit transient shelf, 500 Hz over 6 kHz | 4 to 6 dB | 4.89 | 4.73, 5.04 | slow, fast | met |
| Shelf depth (ac) | 4 to 6 dB | 4.89 | 4.73, 5.04 | slow, fast | met |
| Shelf depth over mismatch | 4 to 6 dB | | 4.79 to 5.02 | samples | met |
| Upper transition frequency, corners over typical | 0.75 to 1.25 | 1804 Hz | 0.910, 1.152 | slow, fast | met |
| Upper transition frequency, mismatch over typical | 0.75 to 1.25 | | 0.946, 1.096 | samples | met |
| THD at 1 kHz, 1 uA peak | at most -40 dB | -62.5 | -62.5 | tt | met |
| THD stretch at typical | at most -50 dB | -62.5 | | tt | met |
| Dynamic range | at least 60 dB | 63.4 | 63.2 | slow | met |
| Test path shelf, pad in mode 11 against iout with the mux off | at most 0.5 dB | 0.0013 | 0.0013 | tt | met |
| 6 kHz gain, mux off against no mux | at most 0.3 dB | 0.0005 | 0.0008 | slow | met |
| Power, bias inputs included | at most 25 uW | 22.86 | | tt | met |
| Worst phase margin over every loop, conveyor swept from 0 to 3.3 uA | at least 60 deg | 66.8 | 63.1 | fast | met |
| Model against transistors, 6 kHz gain | at most 0.5 dB | 0.339 | 0.360 | slow | met |
| Decoder testbench failures, reset unknowns | 0 | 0, 0 | | | met |
| Decoder setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 18.73, 0.283 | | | met |
| Decoder routing violations | 0 | 0 | | | met |
| Core shelf depth, drawn core in its own configuration | 4 to 6 dB | 4.89 | 4.74, 5.04 | slow, fast | met |

The project holds rows of its own beside these, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| THD at tt | at most -60 dB | -62.5 | tt | met |
| THD at every corner, and at slow and fast at 0 and 70 C | at most -55 dB | -61.7 | fast, 0 C | met |
| Dynamic range | at least 62 dB | 63.2 | slow | met |
| Power at tt | at most 23 uW | 22.86 | tt | met |
| Supply rejection, worst of 100 Hz, 1 kHz and 10 kHz | at most 3500 nA/V | 2946 | slow | met |
| Saturation margin of every device, at rest and at +-2.7 uA, also at 0 and 70 C | at least 2 U_T | -3.10 | fast | open |
| Core, bias and mirror loops at 2.7 uA of input | at least 60 deg | 49.45 | fast | open |
| Model THD against transistors at 1 and 3 kHz | at most 3 dB | 3.59 | tt | open |

The open rows stand in `signoff/pending` with their figures and the attempts that
the design notes record. The last row of the first table is from `signoff run
signoff/logcore.toml`, which also holds the core to the kit's DRC deck, matches it
by LVS and extracts it. The drawn core measures 789 by 354 um (279,100 um2). Its
MIM takes 118,800 um2, and the whole IP 135,600 um2, under the kit's MIM.gR limit
of 174,800 um2. The run of signoff/shelf.toml took 27 min on 8 cores, with other
simulations sharing the machine for part of it, and its three planted faults (a
DAC unit, the conveyor's bias sink and the decoder's reset code) were each caught,
as was the drawn E-cell finger of signoff/logcore.toml.

![Drawn core](doc/logcore.png)

The datasheet (`doc/datasheet.rst`) gives the figures at each corner, power,
supply rejection, start-up, the tuning by code from the model, linearity, noise
and the test port. `signoff/pending` lists every row, cell and planted fault that
is not met or not built, with its reason, and `make check` prints it.

## Running it

The project needs the `signoff` sign-off command, which is installed on the
design machines, together with ngspice, OpenVAF, Yosys, Icarus Verilog, KLayout,
Magic, netgen, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, Python 3
and the IHP SG13G2 kit under `PDK_ROOT`. Only a `signoff run` whose last line
reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

```
make
make check
```

`make` sets up the Python packages of `requirements.txt` in `build/venv` (a venv
that also sees the system's packages), compiles the Verilog-A model, synthesises
the test decoder and writes its SPICE netlist with Yosys, draws the core into
`build/gds/logcore.gds`, runs the whole circuit at typical and prints its results
table. `make check` is the test command: it builds, runs the unit tests, runs
`signoff run` on every configuration in `signoff/` and prints the pending list.
`.ci/run` installs the system tools that are missing and calls `make check`.

Other targets: `make model-codes` and `make model-thd` (the model over every
code, and its THD over amplitude and frequency, into `doc/model_codes.csv` and
`doc/model_thd.csv`), `make plots` (the datasheet's curves), `make codes` (shelf
and supply current at codes 0, 1, 16 and 31 on transistors), `make crossings`
(the short benches at the crossings of the supply, temperature and passive
ranges, from `benches/crossings.toml`), `make mismatch` (the ac bench over 100
mismatch samples and the spread of shelf and f_U), `make blocks` (block benches
of the DAC and the mux at the three corners), and `make gds` and `make
layout-plot` (the drawn core and `doc/logcore.png`).

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the hierarchy files `shelf_filter.sp` and `shelf_ip.sp` |
| `layout/` | the KLayout script that draws the core from the kit's PCells, and its picture |
| `rtl/` | the test decoder in SystemVerilog |
| `verif/` | the decoder's self-checking testbench and reset test |
| `benches/` | ngspice decks of every row, `blocks/` for block benches, and the crossings and model sweep configurations |
| `kahshelf/` | measurements that ngspice can't make: tones, THD, the 1 % THD search, noise integration, loop gain, saturation margins, the fit of H(s), start-up settling, mismatch spread, the model bench and its sweeps, the flow's slack and routing figures |
| `model/` | the Verilog-A model of the core |
| `flow/` | the decoder's configuration and constraints for the stock OpenROAD flow |
| `scripts/` | decoder synthesis and its SPICE netlist, the logic bench, the flow run, the datasheet's plots and results table |
| `signoff/` | the sign-off configurations of the whole IP (`shelf.toml`) and of the drawn core (`logcore.toml`), the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, the model sweeps' tables and the plots |
| `tests/` | unit tests, with `cases/` for inputs written here and `faults/` for the planted faults |

The measurement code follows the definitions of the specification: shelf depth is
the gain at 500 Hz minus that at 6 kHz, and the dynamic range is the rms input at
which the 1 kHz THD reaches 1 % over the rms output noise from `.noise` between
100 Hz and 10 kHz. The upper transition frequency is taken where the gain has
fallen 4 dB below its 100 Hz value, near the shelf zero, so that it moves with
both corner frequencies (see the design review). The design notes explain the
core and list every design failure met so far, and the datasheet gives the
ports, the tuning and the test port.

Reference: Wang X., Yang H., Li F., Yin T., Liu F., "A 1.4-V 48-uW current-mode
front-end circuit for analog hearing aids with frequency compensation", Journal
of Semiconductors 33(10), 2012, section 4.
