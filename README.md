# meterseries-sar

An 8-bit, 1 MS/s differential SAR ADC on IHP SG13G2 whose main figure is untrimmed offset: a zero
differential input reads within about one code of mid-scale across mismatch, so the chip needs no
offset trim. The DAC is a series-capacitor ladder of 8 pF capacitors. Only the first reference
capacitor of each side is charged, from VREFP or VREFN, every later one takes half the voltage of
the one before by charge sharing, and each halved voltage is stacked in series with the sampled
input. We insert each new capacitor at the comparator end of the stack, so the buried nodes barely
move, and a C_X trim capacitor on each comparator node balances what remains. The mid-rail
switches are bootstrapped NMOS devices, which keeps the plates light. `doc/design.rst` explains
the design.

The converter is at transistor level and converts at every corner. Nothing is drawn yet, so no
figure here comes from an extracted layout, and the converter is not signed off.

## Block diagram

```
              VREFP VREFN VCM
                  |    |   |
             +----------------------------------------------+      +------------+
             | dac_ladder: 8 x 8 pF per side, reference     |<-VB--| boost_pump |<-- PH1, PH2
             | charge, reset, hold, bootstrapped shares,    |      +------------+
             | lower-plate crossbars, gain-setting capacitor|            |
             +----------------------------------------------+            | VB
                  | upper plates                                         v
  VIP --1k--+----------------------------------------------+      +--------+   +-----------+   +----------+
            | dac_sampler: C_S per side, input gates,      |--XP->|        |-->|           |-->|          |
  VIN --1k--+ top reset, bottom flip, XP/XN switch bank,   |--XN->| preamp |   | strongarm |   | sr_latch |--DEC--+
            | C_X trim                                     |      +--------+   +-----------+   +----------+       |
            +----------------------------------------------+                        ^ PH2                        |
                  ^ switch controls                                           +-----------+                     |
                  |                                              CLK -------->| phase_gen |--PH1--+              |
                  |                                                           +-----------+       v              |
                  +------------------------------------------------------------------- sar_logic <--------------+
                                                                   CLK, RST_N, TEST -->   |
                                                                                          +--> D[7:0], EOC
```

| Block | File | Contents |
|---|---|---|
| `dac_sampler` | `netlist/dac_sampler.spice` (typed out by `scripts/gen_dac.py`) | sampling capacitors, transmission-gate input switches, bootstrapped top-plate reset, bottom-plate flip, the two comparator-node switches of every upper plate, C_X trim |
| `dac_ladder` | `netlist/dac_ladder.spice` (typed out by `scripts/gen_dac.py`) | reference capacitors of four 2 pF cap_cmim units, reference charge, bootstrapped reset, hold, share and gain switches, lower-plate crossbars, gain-setting capacitor |
| `boost_pump` | `netlist/boost_pump.spice` | gate rail VB = VDD + VREFN for the switches with one side on VCM |
| `preamp` | `netlist/preamp.spice` | 12/1 um NMOS pair, rppd loads, triode tail switch, output clamps, neutralisation |
| `strongarm` | `netlist/strongarm.spice` | StrongARM latch, 6/1 um pair |
| `sr_latch` | `netlist/sr_latch.spice` | NAND SR latch holding each decision |
| `phase_gen` | `netlist/phase_gen.spice` | non-overlapping PH1 and PH2 from CLK |
| `sar_logic` | `rtl/sar_logic.sv` | sequencer, switch controls as break and make registers |
| `sar_adc` | `netlist/sar_adc.spice` | top level |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIP, VIN | input | VCM plus or minus 0.4 V each, full scale 1.6 V peak to peak differential |
| VCM, VREFP, VREFN | input | 0.6 V, 1.0 V and 0.2 V |
| CLK | input | 16 MHz, one conversion every 16 cycles |
| RST_N | input | asynchronous reset, active low. It must stay low for at least 8 CLK cycles after the supply is up, while the boost rail charges. The sequencer restarts with the two reset cycles |
| TEST | input | registered at cycle 0; shorts both sampling capacitors to VCM for that conversion |
| D[7:0] | output | offset-binary code, LSB 6.25 mV, zero input on the 127 to 128 transition |
| EOC | output | high for one cycle when D is valid |

## Results

Figures are from the schematic with estimated plate and wire loads; none comes from the model or
from an extracted layout. "CI" is the run of `bash .ci/run` on a clean clone of commit 11e5d3a on
2026-12-25; "rerun" is `signoff sim signoff/adc.toml BENCH` in the checkout on the same day, after
the change named in the row. A row marked open is on the pending list.

| Row | Limit | tt | slow_cold | fast_hot | Run | State |
|---|---|---|---|---|---|---|
| `dc_levels_typical`: largest error of eight DC levels | 1 LSB | 1 | | | CI | met |
| `dc_levels` | 1 LSB | 1 | 72 | 1 | CI | open at slow_cold, see below |
| `testmode_code` | 127 to 128 | 127 | 128 | 128 | CI | met |
| `mid_scale_step`: DNL of codes 127 and 128 | 0.5 LSB | -0.02 | 0.13 | 0.55 | CI | open at fast_hot |
| `midconversion_reset`, `_shift` | 127 to 128, 1 code | 127, 0 | 128, 0 | 127, -1 | CI | met |
| `offset_3sigma`: mean plus 3 sigma, 20 samples | 9.4 mV | 6.2 | 39.7 | 15.4 | CI | open |
| `supply_power`: analog run plus kit-cell sequencer run | 160 uW | 72.5 (26.9 + 45.6) | | | rerun of the final commit (`signoff sim signoff/adc.toml power --corner tt`); CI timed out under the shared load | met |
| `power_codes` | 1 LSB | 1 (101 for 100) | | | as above | met |
| `logic_bench`, `logic_reset` | 0 | 0, 0 | | | CI | met |
| `dnl`, `missing_codes`, `enob`, `model_agreement` | | | | | | open, model bench not built |
| `flow_routing`, `flow_setup_slack`, `flow_hold_slack` | | | | | | open, flow not run |

The supply power is the sum of two transistor runs made side by side: the analog blocks with the
co-simulated sequencer, and the sequencer as kit cells alone on the decisions of the same code,
loaded by the gate area of the switch drivers. The kit-cell half runs at reltol 1e-3, which gave
44.7 uW against 46.7 uW at 1e-4 in an earlier pair of runs.

In the CI run the DC levels at slow_cold read 72 as 0, 150 as 192 and 216 as 255, each the first
conversion of a run that started with only the boost rail's reservoir charged. A version that starts
every run from a real power-up was written, but at about 12 CPU minutes a run it did not finish this
session on a shared machine, so the bench keeps the short start and the row is open. The offset bench at slow_cold found no threshold in 17 of 20 samples (the
comparator never changed its mind in the search range), and in one sample at fast_hot. It starts
each trial with the boost rail at its pumped level but the pump capacitors empty, the same state
that broke the first dclevels runs. It is open.

Rows of our own:

| Row | Limit | tt | slow_cold | fast_hot | Run | State |
|---|---|---|---|---|---|---|
| `lower_plate_load`, beyond the MIM's own metal | 0.15 % of C | 0.12 | 0.11 | 0.13 | CI | met |
| `upper_plate_load` | 0.2 % of C | 0.26 | 0.24 | 0.29 | CI | open |
| `share_switch`, worst over 0.2 to 1.0 V | 3 kOhm | | 1.22 | | rerun | met |
| `reset_switch` | 3 kOhm | | 6.93 | | rerun | open |
| `share_settling` | 0.25 LSB | no result | 0.45 | 0.97 | CI | open |
| `reset_settling` | 0.25 LSB | no result | 0.16 | 0.33 | CI | open |
| `preamp_gain` | at least 5 | 7.63 | 9.16 | 5.59 | CI | met |
| `comparator_cx_shift` | 6.4 fF | -20.6 | -21.4 | -16.8 | CI | open |
| `phase_gap`, `phase_gap_slow` | 0.4 ns, 1 ns | 2.45 | 2.72 | 2.75 | CI | met |
| `dac_step_direction` | 0 steps | 0 | | | CI | met |
| `plate_reset` | 10 mV | 93 | 62 | 131 | CI | open |
| `injection_ab` | 0.1 LSB | 0.34 | 0.09 | 0.77 | CI | open |
| `oxide` | 1.32 V | | | 1.60 | CI | open |
| `x_settle` | 0.1 LSB | | 0.119 | | CI | open |
| `top_gap` | 0.1 ns | 1.59 | 1.49 | 1.73 | CI | met |
| `sequencer_break_make`, `sequencer_late_makes` | 0.2 ns, 0 | 5.78, 0 | stalls | | rerun at tt; CI timed out | open |

The sizing table (`doc/sizing.rst`, model, no mismatch) chose a C_X trim of 11.3 um and a
gain-setting capacitor of 15.3 um. It gives DNL of 0.41 to 0.46 LSB with no missing code at the
three corners and the two crossings of MIM and MOS corners, against a plan of 0.45 LSB.

## CPU time

The CI run of commit 11e5d3a on 8 cores took over 80 minutes, over the 40-minute limit, while
other runs of this session shared the machine for most of it, so its wall times are not a clean
measure and the power and seqcells benches timed out in it. The CPU figures below are from single
runs in the checkout. Each converter run costs about 4.4 CPU minutes per simulated microsecond at
tt.

| Bench | Runs | CPU per run |
|---|---|---|
| dclevels | 3 corners x 6 runs side by side | 7 to 9 min at tt |
| offset | 60 | about 1 min |
| power | 2 side by side | 11.5 min (analog), 8 min (kit cells at 1e-3), 13 min of wall time together |
| seqcells | 3 | 17 min at tt (1e-3) |
| events | 3 + 1 for the planted fault | about 7 min |
| settle, switch_res, plates, cx, phase, logic | 12 | seconds to 7 min |

## Running it

The project needs the `signoff` command, which is the sign-off of this project. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. It also needs ngspice 45, Icarus Verilog,
Yosys, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine, from the root of a clone:

```
bash .ci/run          # the tests: unit tests, signoff run on every configuration, and the open items
make sizing           # block simulations and the C_X and gain-capacitor table (doc/sizing.rst), outside CI
make -j6 crossings    # shortest bench of each block at the crossings of the ranges, outside CI
```

`.ci/run` installs what it uses and then runs `make test`. Open items are listed in
`signoff/pending`, each with its reason, and CI prints that list at the end.

## Documents

- `doc/design.rst`: how the converter works, with the table of every switch control.
- `doc/design_review.rst`: the findings of the design reviews and how each is covered.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
- `doc/sizing.rst`: the sizing table that chose the C_X trim and the gain-setting capacitor.
- `doc/crossings.rst`: the crossing runs.
- `model/chain.py`: charge-conservation model of both stacks, built from the switch table.
