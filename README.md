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
| `preamp` | `netlist/preamp.spice` | 12/1 um NMOS pair, rppd loads, mirrored tail, output clamps, NMOS neutralisation |
| `strongarm` | `netlist/strongarm.spice` | StrongARM latch, 6/1 um pair |
| `sr_latch` | `netlist/sr_latch.spice` | NAND SR latch holding each decision |
| `phase_gen` | `netlist/phase_gen.spice` | non-overlapping PH1 and PH2 from CLK, gap set by slow inverters on MIM loads |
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
from an extracted layout. "CI" is the run of `bash .ci/run` on a clean clone of commit 003ac21 on
2026-12-25 (HOME empty, 57 minutes on 8 cores). "rerun" is `signoff sim signoff/adc.toml BENCH`
in the checkout on the same day with the final decks; the final commit differs from
003ac21 only in the two kit-cell decks (`seqcells`, the sequencer half of `power`), the pending
list and the documents. A row marked open is on the pending list.

| Row | Limit | tt | slow_cold | fast_hot | Run | State |
|---|---|---|---|---|---|---|
| `dc_levels_typical`: largest error of eight DC levels | 1 LSB | 1 | | | CI | met |
| `dc_levels` | 1 LSB | 1 | 1 | 2 | CI | open at fast_hot |
| `testmode_code` | 127 to 128 | 128 | 128 | 128 | CI | met |
| `offset_3sigma`: mean -/+ 3 sigma, 20 samples | 9.4 mV | -4.4 / +4.1 | -4.3 / +4.0 | -5.2 / +5.2 | CI | met |
| `supply_power`: analog run plus kit-cell sequencer run | 160 uW | 73.0 (27.0 + 46.0) | | | rerun | met |
| `power_codes` | 1 LSB | 1 (101 for 100) | | | rerun | met |
| `logic_bench`, `logic_reset` | 0 | 0, 0 | | | CI | met |
| `dnl`, `missing_codes`, `enob`, `model_agreement` | | | | | | open, model bench not built |
| `flow_routing`, `flow_setup_slack`, `flow_hold_slack` | | | | | | open, flow not run |

The DC levels read at tt 8 40 73 105 150 184 216 248, at slow_cold 7 39 71 103 150 184 216 248
and at fast_hot 10 41 73 105 149 183 215 246, for levels at the centres of codes 8, 40, 72, 104,
150, 184, 216 and 248. At fast_hot the DAC's full scale is 1 to 2 % large. Before the C_X trim
moved from 11.3 to 10.7 um and the level shifters and share-switch boost changed, fast_hot read
within 1 LSB; the gain-setting capacitor has not been chosen again since.

The supply power is the sum of two transistor runs made side by side: the analog blocks with the
co-simulated sequencer, and the sequencer as kit cells alone on the decisions of the same code,
loaded by the gate area of the switch drivers. The analog run starts with the boost rail charged,
converts once to settle and measures the second conversion. The kit-cell half runs at reltol 1e-3.
In the CI run the kit-cell half stopped on "timestep too small" on RST_N; its bench now drives the
sequencer's inputs straight from the bench sources, and the figure above is from the rerun.

Rows of our own:

| Row | Limit | tt | slow_cold | fast_hot | Run | State |
|---|---|---|---|---|---|---|
| `mid_scale_step`: DNL of codes 127 and 128 | 0.5 LSB | -0.19 | -0.07 | 0.39 | CI | met |
| `midconversion_reset`, `_shift` | 127 to 128, 1 code | 127, -1 | 128, 0 | 127, -1 | CI | met |
| `lower_plate_load`, beyond the MIM's own metal | 0.15 % of C | 0.12 | 0.11 | 0.13 | CI | met |
| `upper_plate_load` | 0.2 % of C | 0.26 | 0.24 | 0.29 | CI | open |
| `share_switch`, worst over 0.2 to 1.0 V | 3 kOhm | | 1.20 | | CI | met |
| `reset_switch` | 3 kOhm | | 6.94 | | CI | open |
| `share_settling` | 0.25 LSB | 0.52 | 0.43 | 0.96 | CI | open |
| `reset_settling` | 0.25 LSB | 0.22 | 0.16 | 0.33 | CI | open |
| `preamp_gain` | at least 5 | 7.63 | 9.16 | 5.59 | CI | met |
| `comparator_cx_shift` | 6.4 fF | -20.6 | -21.4 | -16.8 | CI | open |
| `phase_gap`, `phase_gap_slow` | 0.4 ns, 1 ns | 2.67 | 3.00 | 2.96 | CI | met |
| `bank_wiring` | 0 switches | 0 | | | CI | met |
| `dac_step_direction` | 0 steps | 0 | | | CI | met |
| `plate_reset` | 10 mV | 93 | 63 | 131 | CI | open |
| `injection_ab` | 0.1 LSB | 0.26 | 0.08 | 0.64 | CI | open |
| `oxide` | 1.32 V | | | 1.40 | CI | open |
| `x_settle` | 0.1 LSB | | 0.116 | | CI | open |
| `top_gap` | 0.1 ns | 1.57 | 1.48 | 1.72 | CI | met |
| `sequencer_break_make`, `sequencer_late_makes` | 0.2 ns, 0 | 6.22, 0 | 7.13, 0 | 6.04, 0 | rerun | met |

The sizing table (`doc/sizing.rst`, model, no mismatch) chose a C_X trim of 11.3 um and a
gain-setting capacitor of 15.3 um. The transistor mid-scale step then moved the trim to 10.7 um,
where the model's DNL is 0.50, 0.42 and 0.56 LSB at tt, slow_cold and fast_hot; the model and the
transistors differ at the mid code by up to 0.35 LSB, which is for the agreement bench to explain.

## CPU time

The CI run of commit 003ac21 took 57 minutes of wall time and 383 CPU minutes (user time of
`bash .ci/run`) on 8 cores, over the 40-minute limit. The CI run of commit 40a3650, which has the
final decks, took 55 minutes and 397 CPU minutes and ended SIGNOFF OPEN with every failing item on
the pending list; its figures are those of the tables above, and its seqcells runs took 16 to 17
minutes each. Two more ngspice runs of this session shared
the machine for about 20 minutes of it. The converter cells cost about 5 CPU minutes per simulated
microsecond, and the three `dclevels` commands, with six converter runs each, take half of the
CPU time. The table gives the wall time of each run in that CI run, with every bench sharing the
cores.

| Bench | Runs | Wall time per run in CI |
|---|---|---|
| dclevels | 3 commands of 6 converter runs side by side | 42 to 43 min |
| offset | 60 | 2 to 3.5 min |
| power | 1 command of 2 runs side by side | 17 min (the kit-cell run stopped early) |
| seqcells | 3 | 10 to 14 min (trapezoidal integration, since replaced; the rerun with gear took about 17 min at slow_cold) |
| events | 3 | 10 to 11 min |
| switch_res | 1 | 20 min |
| settle | 3 | 6 to 7 min |
| plates, cx, phase, bank, logic | 11 | under 1 min |
| planted faults (bank, logic) | 2 | 12 s together |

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
