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

RESULTS_TABLE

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

CPU_TABLE

## Documents

- `doc/design_review.rst`: the findings of the design review and how each is covered.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
- `model/chain.py`: charge-conservation model of both stacks, built from the switch table.
