# meterseries-sar

An 8-bit, 1 MS/s differential SAR ADC on IHP SG13G2 whose main figure is untrimmed offset: a zero
differential input reads within about one code of mid-scale across mismatch, so the chip needs no
offset trim. The DAC is a series-capacitor ladder. Only the first reference capacitor of each side
is charged, from VREFP or VREFN, every later one takes half the voltage of the one before by charge
sharing, and each halved voltage is stacked in series with the sampled input. We insert each new
capacitor at the comparator end of the stack, between the comparator node and the chain, so the
buried nodes barely move and their plate parasitics cost little. A C_X trim capacitor on each
comparator node balances what remains, and a gain-setting capacitor restores the full scale.

This is a first cut at transistor level. Every analog block exists as a schematic and the whole
converter converts at the typical corner. Nothing is drawn yet, so no figure here comes from an
extracted layout, and the converter is not signed off.

## Block diagram

```
              VREFP VREFN VCM
                  |    |   |
             +----------------------------------------------+
             | dac_ladder: 8 x 4 pF per side, charge,       |
             | sharing, reset, lower-plate crossbars,       |
             | gain-setting capacitor                       |
             +----------------------------------------------+
                  | lower and upper plates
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
| `dac_sampler` | `netlist/dac_sampler.spice` | sampling capacitors, transmission-gate input switches, top-plate reset, bottom-plate flip, the two comparator-node switches of every upper plate, C_X trim |
| `dac_ladder` | `netlist/dac_ladder.spice` (typed out by `scripts/gen_dac_ladder.py`) | reference capacitors of four 1 pF cap_cmim units, reference charge, sharing and reset switches, lower-plate crossbars, gain-setting capacitor |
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
| RST_N | input | asynchronous reset, active low; the sequencer restarts with the two reset cycles |
| TEST | input | registered at cycle 0; shorts both sampling capacitors to VCM for that conversion |
| D[7:0] | output | offset-binary code, LSB 6.25 mV, zero input on the 127 to 128 transition |
| EOC | output | high for one cycle when D is valid |

## Results

Every figure below is from the CI run of 2026-12-25 on a clean clone (`bash .ci/run`, which runs
`signoff run signoff/adc.toml`), on schematics with estimated plate and wire loads. None comes from the model or from
an extracted layout yet. A row marked open is on the pending list.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| `dc_levels_typical`: largest error of eight DC levels | 1 LSB | 1 | | | met |
| `dc_levels` | 1 LSB | 1 | 2 | 2 | open |
| `testmode_code` | 127 to 128 | 128 | 128 | 126 | open at fast_hot |
| `offset_3sigma`: mean plus 3 sigma, 20 samples | 9.4 mV | 4.9 | 4.4 | 6.5 | met |
| `supply_power` | 160 uW | 70.5 | | | met |
| `logic_bench`: sequencer failures | 0 | 0 | | | met |
| `logic_reset`: unknown outputs after reset | 0 | 0 | | | met |
| `dnl`, `missing_codes`, `enob`, `model_agreement` | | | | | open, model bench not built |
| `flow_routing`, `flow_setup_slack`, `flow_hold_slack` | | | | | open, flow not run |

Rows of our own, kept from the design review:

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| `midconversion_reset`: test-mode code after a reset in cycle 7 | 127 to 128 | 127 | 128 | 126 | open at fast_hot |
| `power_codes`: code error with the kit-cell sequencer | 1 LSB | 1 (101 for 100) | | | met |
| `share_switch`, `reset_switch`: worst over 0.2 to 1.0 V | 3 kOhm | | 2.77, 2.77 | | met |
| `share_settling`, `reset_settling` | 0.25 LSB | | 0.105, 0.159 | | met |
| `preamp_gain` | at least 5 | 7.63 | 9.16 | 5.59 | met |
| `comparator_cx_shift`: input capacitance, 200 mV against VCM | 6.4 fF | -20.6 | -21.4 | -16.8 | open |
| `phase_gap`, `phase_gap_slow`: PH2 falling to PH1 rising | 0.4 ns, 1 ns at slow_cold | 2.45 | 2.72 | 2.75 | met |
| `sequencer_break_make`: least break-to-make time, kit cells | 0.2 ns | 5.91 | 6.61 | 6.28 | met |
| `sequencer_late_makes`, kit cells | 0 | 0 | 0 | 0 | met |

The whole converter at tt reads the eight levels (codes 8, 40, 72, 104, 150, 184, 216 and 248) as
8, 40, 73, 105, 149, 183, 216 and 249. The errors are not random. Runs of the same deck at tt
with the comparator nodes saved (schematic, 2026-12-25, outside CI, see `doc/design_notes.rst`)
put the mid-scale step about 2.4 LSB too large, so codes 127 and 128 are together about 4 LSB wide.
The plate loads are also far over their budget. Both are open.

## Running it

The project needs the `signoff` command, which is the sign-off of this project. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. It also needs ngspice 45, Icarus Verilog,
Yosys, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine, from the root of a clone:

```
make sweep       # whole converter in transistors at tt: eight DC levels, then test mode; prints the codes
bash .ci/run     # the tests: unit tests, signoff run on every configuration, and the open items
```

`.ci/run` installs what it uses and then runs `make test`. Open items are listed in
`signoff/pending`, each with its reason, and CI prints that list at the end.

## CPU time

Wall time of each ngspice run (one thread each, eight at a time on 8 cores) in the CI run of
2026-12-25, against the CPU table of the architecture. The power bench is twice its budget because the
synthesized sequencer has 293 kit cells (4574 transistors), more than the whole analog part.

| Bench | Runs | Time per run | Architecture |
|---|---|---|---|
| dclevels | 3 | 20 min | 3 runs, 20 min |
| offset | 60 | 46 s mean, 59 s worst | 60 runs, 60 s |
| power | 1 | 43 min | 1 run, 25 min |
| seqcells | 3 | 29 to 30 min | not planned |
| logic | 1 | under 5 s | 1 run, 5 min |
| switch_res, settle, cx, phase | 8 | 1 s to 56 s | not planned |
| model, agree, flow | | not built | 30 x 60 s, 3 x 8 min, 5 min |

A planted fault reruns its row, so CI runs `dclevels` once more at tt for the circuit fault. The
whole CI run took 72 minutes, against an aim of 30.

## Documents

- `doc/design_review.rst`: the findings of the design review and how each is covered.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
- `model/chain.py`: charge-conservation model of both stacks, built from the switch table.
