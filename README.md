# BADGE

BADGE is a self-calibrating variable-gain amplifier IP for SKY130, for the
baseband receive chain of an automotive short-range FMCW radar chip: it sits
between the mixer's anti-alias filter and the ADC driver, under the chip's AGC
loop. Its gain follows an exponential law in the control voltage over at least
24 dB, with at least 150 MHz of bandwidth at every setting, and at power-up it
cancels its own output offset before the AGC loop is released.

The gain comes from MOS devices alone: a control current x*Ib steers the tail
currents of a differential pair and of its diode-connected load pair, so each
stage's gain gm(pair)/gm(diode) follows sqrt((1+x)/(1-x)) (steeper in moderate
inversion). Two such stages are cascaded, the second a flipped mirror of the
first. Around them: a class-A current amplifier for the control, a fixed-gain
output stage with poly loads and common-mode feedback, a 6-bit offset-trim
DAC, a StrongARM comparator and a SystemVerilog successive-approximation
search.

```
inp ─[INSW]─┬─[S1 NMOS pair / lvt PMOS diodes]─[S2 lvt PMOS pair / NMOS diodes]─┬─[OUT cascoded pair, poly RL, CMFB]─┬─ outp
inm ─[INSW]─┘   badge_gcn                        badge_gcp                      │   badge_out, gain ~8.7             ├─ outm (0.4 pF each)
                                                                     [TRIM 6-bit, CM-free]         [RC 15 MHz]─[StrongARM + SR latch]
ctlp,ctln ─[CTL: 2:1 dividers, FVF-degenerated pair: Ib(1+x), Ib(1-x)]─> S1, S2     badge_trim                badge_comp │ cmp
iref ─[BIAS: en, mirrors, 1.2 V and 1.0 V levels, bias_ok]─> every block                                                  ▼
clk, en ─────────────────────────────────────────> [CAL: rtl/badge_cal.sv, SAR] ─> t0..t5, cal, cal_done
```

`badge_core` (S1 + S2 + CTL, netlist/badge_core.spice) is the block to be drawn.
Ports, levels and currents between the blocks: [docs/interfaces.md](docs/interfaces.md).

## Results

The table is the specification's rows and the project's own, as
`signoff run signoff/badge.toml` measured them (schematics with estimated wire
loads and junction areas; no block is drawn or extracted yet, so every row
marked "on the schematic" still owes its extracted figure). Rows not met, and
parts not built, are in [signoff/pending](signoff/pending) with their reasons.

<!-- results:begin -->
(not generated yet)
<!-- results:end -->

## Use

Tools the project needs, installed on the machine: ngspice 45 (with d_cosim),
Icarus Verilog 13, Verilator, OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130
kit in `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff`
judges what the project built; its last line is the verdict, and only
**SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failing item is on the
pending list; it is not a sign-off).

    make          # the main job: the ac bench at tt, gain and bandwidth at each x
    make test     # the project's tests (what .ci/run calls)
    make size     # gm/ID tables of the four devices (make gmid) and the core's sizing table
    make signoff  # the whole sign-off, every configuration in signoff/

`bash .ci/run` installs what it uses, runs `make test`, then `signoff run` on
every configuration, prints signoff/pending and its own wall time.

## Layout of the project

| folder | what |
|---|---|
| netlist/ | one SPICE subcircuit a block, sizes reasoned beside each device; badge.spice is the analog top |
| rtl/ | the calibration logic (SystemVerilog), its d_cosim wrapper and its ngspice view |
| benches/ | the sign-off benches (plain ngspice decks) and their post scripts; benches/blocks/ holds block benches used while designing |
| sizing/ | the gm/ID sweep (generated tables, not committed) and the sizing script |
| flow/ | the calibration logic through the kit's OpenROAD flow |
| signoff/ | badge.toml (kind models), the locked limits' copy, pending |
| tests/ | tests of every measurement the project writes, the logic's bench and co-simulation test; tests/cases/ holds inputs written here |
| docs/ | interfaces, the review table (R1-R14), design failures; doc/design_review.rst holds the second review's cases |
