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
             | ladder:     8 x 8 pF per side, reference     |<-VB--| boost_pump |<-- PH1, PH2
             | charge, reset, hold, bootstrapped shares,    |      +------------+
             | lower-plate crossbars, gain-setting capacitor|            |
             +----------------------------------------------+            | VB
                  | upper plates                                         v
  VIP --1k--+----------------------------------------------+      +--------+   +-----------+   +----------+
            | sampler:     C_S per side, input gates,      |--XP->|        |-->|           |-->|          |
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
| `dac` | `netlist/dac.spice` (typed out by `scripts/gen_dac.py`) | the DAC level, the three leaves below with the ports of sampler and ladder together |
| `dac_array` | `netlist/dac_array.spice` (typed out) | the 72 cap_cmim units of C_S and the eight reference capacitors of both polarities, 38 dummy units, C_X trim, gain-setting capacitor, estimated plate loads |
| `dac_switches` | `netlist/dac_switches.spice` (typed out) | every pass device with a terminal on a plate or a comparator node: input gates, top reset, bottom flip, comparator-node bank, bootstrapped reset, hold, share and gain switches, reference charge, lower-plate crossbars |
| `dac_drivers` | `netlist/dac_drivers.spice` (typed out) | logic drivers, thick-oxide inverters that drive the bank and crossbar NMOS gates to VB, delay stages on MIM loads, level shifters, bootstrap circuits and their boost capacitors |
| `boost_pump` | `netlist/boost_pump.spice` | gate rail VB = VDD + VREFN for the switches with one side on VCM |
| `preamp` | `netlist/preamp.spice` | 12/1 um NMOS pair, rppd loads, mirrored tail, output clamps, NMOS neutralisation |
| `strongarm` | `netlist/strongarm.spice` | StrongARM latch, 6/1 um pair |
| `sr_latch` | `netlist/sr_latch.spice` | NAND SR latch holding each decision |
| `phase_gen` | `netlist/phase_gen.spice` | non-overlapping PH1 and PH2 from CLK, gap set by slow inverters on MIM loads |
| `sar_logic` | `rtl/sar_logic.sv` | sequencer, switch controls as break and make registers |
| `sar_adc` | `netlist/sar_adc.spice` | top level |

The array and the switch leaf are the parts that will be drawn. `scripts/check_split.py` flattens
the converter and checks that the split kept every device on the same nets with the same sizes.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIP, VIN | input | VCM plus or minus 0.4 V each, full scale 1.6 V peak to peak differential |
| VCM, VREFP, VREFN | input | 0.6 V, 1.0 V and 0.2 V |
| CLK | input | 16 MHz, 50 % duty cycle, one conversion every 16 cycles. The DAC settles from PH1, after the rising edge, to the PH2 strobe, after the falling edge, so the high time sets the settling window |
| RST_N | input | asynchronous reset, active low. It must stay low for at least 8 CLK cycles after the supply is up, while the boost rail charges. The sequencer restarts with the two reset cycles |
| TEST | input | registered at cycle 0; shorts both sampling capacitors to VCM for that conversion |
| D[7:0] | output | offset-binary code, LSB 6.25 mV, zero input on the 127 to 128 transition |
| EOC | output | high for one cycle when D is valid |

## Results

Figures are from the schematic with estimated plate and wire loads; none comes from the model or
from an extracted layout. They are from the run of `bash .ci/run` on a clean clone of commit
79b2457 on 2026-12-26 (HOME empty, 59 minutes on 8 cores, SIGNOFF OPEN with every failing item on
the pending list). A row marked open is on the pending list.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| `dc_levels_typical`: largest error of the DC levels | 1 LSB | 1 | | | met |
| `dc_levels` | 1 LSB | 1 | 1 | 1 | met |
| `testmode_code` | 127 to 128 | 127 | 128 | 127 | met |
| `offset_3sigma`: mean -/+ 3 sigma, 20 samples | 9.4 mV | -4.5 / +6.8 | -4.3 / +6.5 | -5.1 / +7.5 | met |
| `supply_power`: analog run plus kit-cell sequencer run | 160 uW | 75.4 (sum of two split runs, a lower estimate) | | | met |
| `power_codes` | 1 LSB | 1 (101 for 100) | | | met |
| `logic_bench`, `logic_reset` | 0 | 0, 0 | | | met |
| `dnl`, `missing_codes`, `enob`, `model_agreement` | | | | | open, model bench not built |
| `flow_routing`, `flow_setup_slack`, `flow_hold_slack` | | | | | open, flow not run |

The DC levels read 8 40 72 105 149 184 216 248 at all three corners, for levels at the centres of
codes 8, 40, 72, 104, 150, 184, 216 and 248, and the levels of codes 109 and 146, converted first
after power-up, read 109 and 146 at every corner.

The offset is carried by the preamp pair (a breakdown by block is in `doc/design_notes.rst`):
its sigma is 1.8 to 2.1 mV over the corners, against 1.8 mV expected from the kit's mismatch of
the 12/1 um pair. The mismatch draw of each device follows the order and count of the devices in
the netlists, so the split of the DAC into leaves drew new samples (3 sigma of 6.4 to 7.1 mV in
the CI run of ca3f5bf), and 20 samples give the 3 sigma to about 16 %.

The supply power is a lower estimate: the sum of two transistor runs made side by side, the analog
blocks with the co-simulated sequencer (28.7 uW), and the sequencer as kit cells alone on the
decisions of the same code, loaded by the gate area of the switch drivers (46.7 uW). The analog run
starts with the boost rail charged, converts once to settle and measures the second conversion. The
kit-cell half runs at reltol 1e-3. The sum leaves out what passes between the two runs. In the
sequencer run the phase generator has a supply of its own, so the current with which PH1 drives the
clock pins of the sequencer's make registers is counted in neither run. The analog run drives the
switch drivers of the DAC from ideal co-simulation bridges with 100 ps edges, not from the slower
edges of the kit cells, which would pass more short-circuit current through the drivers' first
inverters. The whole converter on transistors therefore draws more from VDD than 75.4 uW; it has not
been run as one circuit, and how much more is not measured.

Rows of our own:

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| `mid_scale_step`: DNL of codes 127 and 128, read as PH2 rises | 0.5 LSB | -0.004 | +0.008 | -0.030 | met |
| `strobe_settling`: change of XN - XP over a stretched cycle, every strobe of code 109 | 0.1 LSB | 0.004 | 0.073 | 0.008 | met |
| `midconversion_reset`, `_shift` | 127 to 128, 1 code | 127, 0 | 128, 0 | 128, 1 | met |
| `lower_plate_load`, beyond the MIM's own metal | 0.15 % of C | 0.131 | 0.120 | 0.144 | met |
| `upper_plate_load` | 0.2 % of C | 0.28 | 0.26 | 0.30 | open |
| `share_switch`, worst over 0.2 to 1.0 V | 3 kOhm | | 1.19 | | met |
| `reset_switch` | 3 kOhm | | 7.23 | | open |
| `share_settling`: A - B against half its giver's | 0.25 LSB | 0.032 | 0.064 | 0.044 | met |
| `stack_common_mode` at the comparator nodes | 38.9 mV | 20.2 | 15.9 | 27.0 | met |
| `reset_settling` | 0.25 LSB | 0.22 | 0.16 | 0.32 | open |
| `hold_leakage`, droop over one conversion | 0.1 LSB | 0.010 | 0.001 | 0.27 | open |
| `preamp_gain` | at least 5 | 6.81 | 7.13 | 5.69 | met |
| `comparator_cx_shift` | 6.4 fF | -4.0 | 4.6 | -4.5 | met |
| `phase_gap`, `phase_gap_slow` | 0.4 ns, 1 ns | 2.68 | 3.77 | 2.32 | met |
| `phase_delay_overshoot` | 0.1 V | 0.035 | 0.025 | 0.045 | met |
| `control_delay_overshoot`: delay nodes of the switch controls | 0.1 V | 0.043 | 0.031 | 0.061 | met |
| `bank_wiring` | 0 switches | 0 | | | met |
| `dac_step_direction` | 0 steps | 0 | | | met |
| `plate_reset` | 10 mV | 99 | 68 | 137 | open |
| `injection_ab` | 0.1 LSB | 0.15 | 0.06 | 0.33 | open |
| `oxide`: every thin-oxide device of every block | 1.32 V | | | 1.57 | open |
| `boost_drain_source` | 1.32 V | | | 1.48 | open |
| `x_settle`: last strobe only | 0.1 LSB | | 0.024 | | met |
| `top_gap` | 0.1 ns | 1.72 | 2.59 | 1.30 | met |
| `sequencer_break_make`, `sequencer_late_makes` | 0.2 ns, 0 | 5.51, 0 | 7.95, 0 | 4.62, 0 | met |

The oxide row reads every thin-oxide device of the pump, the DAC, the preamp, both latches and the
phase generator, gate to bulk included. The thick-oxide inverters that drive the bank and crossbar
gates to VB are rated for 3.3 V and are left out. Its worst device at fast_hot is the preamp pair,
whose outputs the StrongARM's reset lifts to 2.1 V; the boost domain alone reads 1.41 V
(`doc/design_notes.rst` lists every device over VDD + 50 mV).

The C_X trim of 11.4 um centres the transistor mid-scale step at every corner, and the gain-setting
capacitor stays at 15.3 um. The sizing table (`doc/sizing.rst`, model, no mismatch, `make sizing` on
the cells of 79b2457) gives that pair a DNL of 0.434, 0.404 and 0.457 LSB at tt, slow_cold and
fast_hot. The model's mid-scale step differs from the transistors' by 0.30 to 0.35 LSB at every
corner, so its own choice (11.5 and 14.7 um, 0.453 LSB) is not taken until the model agrees with the
transistors step by step.

## CPU time

`make test` runs a small monitor beside the sign-off run (`scripts/cpu_monitor.py`). It reads
the CPU time of every ngspice process of the checkout from `/proc` once a second and prints the
table below at the end, so each run can lose up to a second. The CI run of commit 79b2457 took 59
minutes of wall time and 457 CPU minutes (user time of `bash .ci/run`) on 8 cores, against an aim
of 200 CPU minutes. Its longest command (`dclevels` at one corner) ran for 24.9 minutes of wall
time against the 20-minute limit, for 9.2 minutes of CPU, while the seven runs of each corner
shared the cores with the offset samples. On a 2-core machine CI would take nearly four hours,
past its limit of 120 minutes, so `ci-time` stays on the pending list. The table is from that run.

| Bench | Runs | CPU minutes | Longest run, CPU minutes | Longest run, wall minutes |
|---|---|---|---|---|
| offset | 60 | 187.5 | 3.5 | 10.2 |
| dclevels | 3 commands of 7 converter runs side by side | 152.8 | 9.2 | 24.9 |
| seqcells | 3 | 42.1 | 14.9 | 15.9 |
| events | 3 | 29.0 | 9.9 | 10.8 |
| power | 1 command of 2 runs side by side | 19.8 | 11.1 | 12.3 |
| settle | 3 | 12.2 | 4.3 | 4.3 |
| switch_res | 1 | 8.4 | 8.4 | 9.2 |
| leakage | 3 | 1.5 | 0.6 | 0.6 |
| plates | 3 | 1.4 | 0.5 | 0.5 |
| bank (with the planted fault's run) | 2 | 1.2 | 0.6 | 0.6 |
| cx | 3 | 0.2 | 0.1 | 0.1 |
| phase | 3 | 0.1 | 0.0 | 0.0 |
| all ngspice runs | 107 | 456.2 | | |

The converter runs of `dclevels` use reltol 1e-3 with the time step held to 0.2 ns, which cut them
from 199 to 115 CPU minutes (CI runs of ca3f5bf and a22eb85). They now hold 10 levels, the
stretched conversion and the two test-mode conversions in seven runs a corner, 153 CPU minutes in
all. The power-up run converts two levels after the eight-cycle reset, and the reset run carries
the level of code 8, 2.7 us of converter time each. The offset bench, which holds only the sampler,
pump and comparator in function, carries the whole DAC since the split (910 MOS devices against
316), and went from 55 to 188 CPU minutes. The logic bench and the planted sequencer fault run in
Icarus Verilog, and the faults stage took 37 s for both planted faults. `doc/design_notes.rst` has
the profile of a converter run.

## Running it

The project needs the `signoff` command, which is the sign-off of this project. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. It also needs ngspice 45, Icarus Verilog,
Yosys, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine, from the root of a clone:

```
make sweep        # the whole converter at tt: DC levels, settling and a test-mode conversion, codes and errors
bash .ci/run      # the tests: unit tests, signoff run on every configuration, and the open items
```

`make sweep` prints the code of each level (`code_8` for the level at the centre of code 8), its
signed error (`error_8`), the test-mode code and the settling at the strobes. On the tree of 8f5e2aa
it took 9.7 minutes of wall time and 57 CPU minutes on 8 otherwise idle cores, its seven runs side
by side. `.ci/run` installs what it uses and then runs `make test`. Open items are listed in
`signoff/pending`, each with its reason, and CI prints that list at the end. Two longer targets stay
outside CI: `make sizing` (block simulations and the C_X and gain-capacitor table of
`doc/sizing.rst`) and `make -j6 crossings` (the shortest bench of each block at the crossings of the
ranges).

## Documents

- `doc/design.rst`: how the converter works, with the table of every switch control.
- `doc/design_review.rst`: the findings of the design reviews and how each is covered.
- `doc/design_notes.rst`: design failures met so far, with cause and fix.
- `doc/sizing.rst`: the sizing table that chose the C_X trim and the gain-setting capacitor.
- `doc/crossings.rst`: the crossing runs.
- `model/chain.py`: charge-conservation model of both stacks, built from the switch table.
