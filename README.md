# Sub-sampling ring PLL for the network-on-chip clock

This IP clocks the network-on-chip fabric of the switch die at 3.5 to 4.5 GHz, in 250 MHz steps, from a 250 MHz reference at ratios 14 to 18. The phase detector samples the ring oscillator directly with the reference, so the main loop has no divider, and its charge pump is a transconductor driven by the sampled voltage. A frequency finder built on a cyclic TDC (the ring's eight phases latched at a reference edge, and a ring-clocked counter) sets the band, a frequency-locked loop trims the fine control and measures the fine gain, and only then is the sampler released. The control logic `pll_ctrl` runs that sequence, detects lock and loss of lock, and follows temperature drift by stepping the band with a compensating charge. The design is a schematic on the ASAP7 predictive FinFET kit at 0.7 V ±5%, −40 to 125 °C, and every local net carries an estimated wire load.

```
ref_in ─► refbuf ─► pulsegen ──track──► sampler ◄── tap_p/n ◄─────────────────┐
                       │ (ref_clk)         │ hold_p/n                           │
                       │ pump_pulse ──────►gm_pump ◄─ pump_en, steer, gain, ◄─┐ │
                       │                   │ vctrl, zero      preset          │ │
                       │  drift_step ─────►├◄─► loop_filter                   │ │
                       │      window_comp ◄┘                                  │ │
                       │          │ above, below                              │ │
                       ▼          ▼                                           │ │
                   pll_ctrl (SystemVerilog, APB) ── enables, step, trip_low ──┘ │
                       ▲     └─ band[6:0] ─► band_drive ─► ring (8 phases) ─────┘
                       │                                    │
          tdc_flops + tspc_counter ◄── taps ◄───────────────┘
                                         └──► outbuf ─► 100 fF clock spine
          bias (beta multiplier) ─► gm_pump, drift_step, window_comp
```

## Results

Each row of the specification with its limit and its figure at tt, ss and ff, and the project's own rows, from the clean-clone CI run of this build (`.ci/run` on an otherwise idle machine, 88.2 minutes), which ended SIGNOFF OPEN with 43 of 55 items met and all three planted faults caught. Schematic figures come from transistor benches, model figures from the loop model fitted at each corner by the `model` bench. The model's rows at the crossings are in the Crossings section. Rows not met or not built yet, with their reasons, are in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency in the fine range (GHz) | at most 3.5 | 1.927 | 1.183 | 3.130 | `ring`, schematic |
| Highest frequency in the fine range (GHz) | at least 4.5 | 6.650 | 4.687 | 9.086 | `ring`, schematic |
| Band overlap (band steps) | at least 0.333 | 1.77 | 1.12 | 2.47 | `ring`, schematic |
| Local Kvco, greatest over least (project row) | at most 1.4 | 1.312 | 1.357 | 1.557 | `ring`, schematic |
| Finder band error, worst ratio (%) | within ±1.5 | −0.76 (M = 14) | −0.66 (M = 15) | −1.10 (M = 15) | `finder`, schematic |
| Reference cycles from reset to the band write | at most 12 | 12 | 12 | 12 | `finder`, schematic |
| Finder band error over mismatch seeds (%) | within ±1.5 at tt | 0.879 (seed 3, M = 17) |  |  | `finder_mismatch`, schematic |
| TDC arrivals with a count or phase error (project row) | 0 | 0 | 0 | 0 | `tdc`, schematic |
| TDC outputs settled after the reference edge (ps, project row) | at most 2000 | 1865 | 1925 | 1833 | `tdc`, schematic |
| Band drivers' skew (ps, project row) | at most 10 | 2.41 | 3.45 | 2.08 | `band_drive`, schematic |
| Window comparator threshold move over mismatch seeds (mV, project row) | at most 35 at tt | 21.8 |  |  | `comparator_mismatch`, schematic |
| Charge slope move over mismatch seeds (%, project row) | at most 15 at tt | 20.6 |  |  | `charge_mismatch`, schematic |
| Model drift step at the 63 to 64 carry: slips, residual jump (%) (project rows) | 0, at most 0.05 | 0, 0.0351 | 0, 0.0263 | 0, 0.0169 | `model`, model |
| Drift step on transistors at tt and 250 MHz across the 31 to 32 carry: slips, residual (%), TIE excursion (ps), directions unsettled after 30 cycles (project rows) | 0, at most 0.05, at most 6, 0 | 0, 0.370, 102.3, 2 |  |  | `drift`, schematic |
| Model drift step at the 63 to 64 carry: excursion on every output edge (ps) | | 5.58 | 4.69 | 3.33 | `model`, model |
| Phase error at the end of the settling run (ps) | at most 5 | 1.052 | 0.655 | 1.487 | `loop` settling run, schematic |
| Largest phase error over the last 20 cycles (ps) | at most 5 | 1.377 | 1.354 | 1.279 | `loop` transistor run, schematic |
| Count errors over the last 20 cycles | 0 | 0 | 0 | 0 | `loop` transistor run, schematic |
| Reference spur (dBc) | at most −33 | −60.77 | −60.75 | −60.10 | `loop` transistor run, schematic |
| Deterministic jitter (ps p-p) | at most 6 | 0.820 | 1.025 | 0.993 | `loop` transistor run, schematic |
| Power at 4 GHz (mW) | at most 20 at tt | 1.176 |  |  | `loop` transistor run, schematic |
| Model against transistors on a 30 ps step (%) | at most 20 | 4.95 | 9.10 | 3.23 | `loop` settling run, model and schematic |
| Least closed-loop bandwidth (MHz) | at least 4 | 5.58 | 5.21 | 5.19 | `model`, model |
| Greatest closed-loop bandwidth (MHz) | at most 20 | 14.20 | 13.84 | 15.32 | `model`, model |
| Greatest peaking (dB) | at most 2 | 1.56 | 1.65 | 1.65 | `model`, model |
| Lock from reset within 5 ps, worst ratio (us) | at most 4 | 3.39 | 3.39 | 3.51 | `model`, model with `pll_ctrl` in Icarus |
| Integrated jitter, 10 kHz to 100 MHz (ps rms) | at most 4 at ss | not built | | | `signoff/pending` |
| Logic bench failures | 0 | 0 of 69 cases |  |  | `logic` |
| Unreachable ratios flagged | at least 1 | 3 |  |  | `logic` |
| Unknown outputs after reset | 0 | 0 |  |  | `logic` |
| Routing, setup and hold of the logic's flow | 0, 0 ns, 0 ns | not built | | | `signoff/pending` |

Power at 4 GHz by block at tt, against the plan's budget: the ring 0.752 mW (budget 4), the taps 0.058 mW and the output buffer into 100 fF 0.273 mW (budgets 1 with the sampler, and 1), from the `ring` bench at its 4 GHz band, and the whole core 1.176 mW in the `loop` transistor run, which leaves 0.099 mW for the sampler, pump, bias, reference buffer, pulse generator, comparator, drift-step source, band drivers at rest and the gated TDC (budgets 1 and 0.2). Both runs are this build's clean-clone CI run's (schematic). The logic is not in either figure.

## Set-up and use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | Builds the Python environment and runs the loop bench at the typical corner, a settling run from a 30 ps phase error and a transistor run from its final state, and copies its lock-transient plot to `doc/plots/` |
| `make test` | Builds the Python environment, runs the project's own tests, then `signoff run signoff/pll.toml` whole, and prints `signoff/pending` |

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Yosys, Python 3 with `venv`, and the sign-off command `signoff`. Python packages, cocotb and its APB driver among them, come from `requirements.txt`. Every ngspice run waits for one of the machine's slots (`pll/slots.py`, one a core, served by the `PLL_PRIORITY` that each bench's command sets), so the benches of a whole sign-off run never put more runnable simulations on the machine than it has cores. The sign-off command is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

Other targets run one bench at one corner (`make ring`, `make model`, `make loop CORNER=ss`), the logic bench (`make logic`), the synthesis check of `pll_ctrl` (`make synth`), the block benches (`make bench-sspd`, `make bench-support`, `make bench-tdc`, `make bench-drift`, `make bench-mismatch`), the finder over ratios 14 to 18 at one corner (`make finder CORNER=X`), the finder's mismatch bench alone (`make finder-mismatch`), the runs kept outside CI for their length (`make drift`, `make wire-loads`, and the whole-core settling run `make loop-whole`), the transistor run's step check (`make loop-steps`), and `make plant-cases`, which fits the loop model at tt, ss and ff from block runs and writes the plants that the logic bench uses to `tests/cases/`.

## Start-up and registers

After the synchronised release of reset, `pll_ctrl` measures the ring's period ratio at bands 0 and 127 over three reference periods each, computes the band by one pipelined division and writes it by cycle 12. A coarse FLL of four-period counts then steers the fine control to within about 0.3%. The fine gain is measured between the window comparator's 30% and 70% trips, both read by its upper comparator, whose input `trip_low` switches to the 30% tap. Each trip is approached from below with drift steps that halve at every change of the comparator, down to one step code (about 2.3 mV at tt), and a 32-period count starts six cycles after the last step. The core's `clk_cmp` is `pll_ctrl`'s `compare` ANDed with `ref_clk`, the reference clock that clocks `pll_ctrl`, so the window comparator decides once in every reference cycle in which `compare` is high. `compare` is an enable that stays high through each trip search, and wired straight to `clk_cmp` it would clock a single decision that the comparator then holds. The difference of the two counts is the trip span S in eighths, and the pump gain code is chosen from S/M against three thresholds. At each trip a test charge of 20 reference cycles of steering between two 32-period counts gives a chord. The drift step's sizes are then tried where they act. At each window edge, found with the comparator in the same way, a drift step of the size that the chord gives is written after a 60-period count and counted over 32 periods, then the step is made up to the size that the first gives and counted over 60. The first trial's size is its length times the band step over its count change, and the second's is taken on the secant through both trials toward the band step. The band step is the finder's, (D0 − D127)/(127·D127 + b·(D0 − D127)) at the lock band b, so it is taken against the band's own period with the fine control at the preset, where the frequency in lock would carry the fine control's share. A fine FLL of 32-period counts, each followed by one drift step sized from the chords, brings the error within 0.05% or within half a step code, the sampler is released, and the TDC and counter are gated off. A lock check wakes them every 256 cycles. Eight passes in a row assert `locked`, and two failures deassert it and restart the fine FLL. In lock, four comparator checks with the fine control outside 25 to 75% of supply step the band one code toward the centre. The compensating charge of `step_size`/64 test charges starts on a rising edge and lasts that reference cycle, and the band register, which updates on the falling edge of `ref_clk` in lock and only there, moves half a period later. After a step the tracker waits for the fine control to come back inside 30 to 70% of supply, or for the end of the 8 us suspension of the lock check, before it compares against the window again.

With `band_override` set, the override loads the band register itself. A restart then skips the finder and starts the coarse FLL from the override band, the window-limit band steps are off, and the fine gain measures the trips and chords but tries no drift step. Drift tracking is off while the override is set, and after a start under the override it stays off, for want of the drift step's sizes, until a restart without it.

A computed band within three codes outside 0 to 127 is clamped. `cal_fail` is raised for a code further out, for a ring that is not slower at band 127 than at band 0, for a band-0 count above 960 eighths (120 ring cycles in three periods, against 115 for the fastest ring), which is how a counter stuck in a state of its sequence reads while the phase slips back, or when a band step at a window limit would leave 0 to 127.

Each phase that waits on counts ends within a bound counted in reference cycles from its entry. A phase still waiting at its bound raises `cal_fail`, holds the preset and stops in the failed state, as an unreachable ratio does, and STATUS keeps the state in which `cal_fail` was raised until a restart or reset. The normal lengths are those of the logic bench's cases on the fitted plants (model).

| Phase | Bound (cycles) | Normal length (cycles) |
|---|---|---|
| R0 and R127, each | 16 | 4, anchored again after a bad snapshot |
| Coarse FLL, its window-limit band steps and presets included | 1024 | 7 to 105, about 60 a band step |
| Fine gain | 2048 | 640 to 666, 240 under a band override, and about 1110 at the largest TEST_CHARGE |
| Fine FLL, from the fine gain or a loss of lock, its window-limit band steps included | 2048 | 8 to 143 |

The register block is an APB3 slave with no wait states. Addresses are byte addresses of 32-bit registers.

| Address | Register | Access | Fields (reset value) |
|---|---|---|---|
| 0x00 | CONTROL | RW | [0] restart, self-clearing; [1] band_override (0); [2] gain_override (0); [3] track_enable (1) |
| 0x04 | RATIO | RW | [4:0] ratio M (the `ratio_strap` pins until written) |
| 0x08 | OVERRIDE | RW | [6:0] band used with band_override (0); [9:8] gain code used with gain_override (0) |
| 0x0C | STATUS | RO | [0] locked; [1] cal_fail; [2] tracking; [7:4] sequencer state; [11:8] state in which `cal_fail` was raised (0) |
| 0x10 | KVCO | RO | [9:0] trip span S, in eighths of a 32-period count between the 30% and 70% trips; [20:10] chord near 30% of supply; [31:21] chord near 70%, each in eighths of a 32-period count per test charge and saturating |
| 0x14 | BAND | RO | [6:0] band in use |
| 0x18 | GAIN | RO | [1:0] pump gain code in use |
| 0x1C | LOSS_COUNT | RO | [15:0] loss-of-lock events since reset, saturating |
| 0x20 | TEST_CHARGE | RW | [7:0] test charge in reference cycles of steering (20) |
| 0x24 | GAIN_LIMITS | RW | [9:0] t1 (354), [19:10] t2 (457), [29:20] t3 (512): gain-code thresholds on S/M in 1/64 of an eighth |

An access to any other address, or one not aligned to 4 bytes, returns `pslverr`. The sequencer states in STATUS are 0 R0, 1 R127, 2 divide, 3 coarse FLL count, 4 coarse FLL steer, 5 fine gain, 6 fine FLL count, 7 fine FLL steer, 8 preset, 9 lock, 10 failed and 11 restart.

The gain code is 3 when 64·S < t1·M, 2 when 64·S < t2·M, 1 when 64·S < t3·M, and 0 otherwise. The reset thresholds are those of `model.fit.trip_limits` over the plants fitted at tt, ss and ff (`model.fit.TRIP_LIMITS`). For each plant it takes x = S/M = 256·(f(v70) − f(v30))/(M·fref) at the band of lock, with v30 and v70 the comparator's two trip levels, as the geometric mean of its least and greatest over the fine control at 25, 50 and 75% of supply, and places each boundary between two neighbouring codes where their gain products Q'·R·Kvco/f0 lie equally far in ratio from the design centre's. Each threshold is the geometric mean of the plants' boundaries, in 1/64. The plants fitted from the ring with junction areas give x of 11.0, 9.44 and 12.1 at tt, ss and ff (64·x of 704, 604 and 774), so `pll_ctrl` picks code 0 at tt and ff and code 1 at ss (`signoff/pending`, gain-code-floor). The measure reads within 1% of the model's own span in the logic bench (finder_exact, 177 against 176.1 eighths), and plants whose x lies 5% either side of each threshold pick the code on their own side.

## Oscillator

The ring is four pseudo-differential stages with cross-coupled keepers. Each stage inverter is two stacked 58-fin devices a side, for twice the gate length, and the ring is starved lightly by a fixed 130-fin footer beside the fine tune, three stacked pairs of slvt, lvt and sram threshold whose gains peak at staggered points of the window.

Every node carries a 7-bit band of switched capacitors. A unit is an ideal capacitor from the ring node to a switch node, which an NMOS of one fin a code grounds when the unit is on. When the unit is off, a diode-connected PMOS lifts the switch node to within a threshold of vdd and a hold resistor (2 MΩ at bit 0, falling as the unit grows) takes it to vdd and leaves it floating at the ring's frequency, so only the capacitor in series with the switch node's own diffusion and wire load stays on the ring. An inverter a bit drives the diodes and resistors from the band line, so an on unit draws no current. Each capacitor is sized so that on less off is 0.46 fF a code, which keeps the carries at the mean step (0.624 fF at bit 0, 32 fF at bit 6), and each scales with `cscale`. The specification names a switched MOS-capacitor band, and the kit's MOS capacitor was tried first in the capacitor's place. With its own diffusion on the switch node it switched only 1.72 to 1 (2-fin lvt unit) and 1.75 to 1 (6-fin slvt unit) on the ring at tt (ring runs at codes 0 and 127, schematic), while the range needs about 3.3 to 1 of frequency between codes 0 and 127, which a unit that switches less than that cannot give at any size (failure note "Switched MOS-capacitor band units could not reach the range with junction areas"). The band therefore differs from the named block, and the difference stands in `signoff/pending` as `mos-capacitor-band`.

A unit that turns off settles in about 1.3 ns: at tt a step from code 63 to 64 left the period within 0.1% of its final value after 1.3 ns, with 16.4 ps of phase gained over the transient (transient run, schematic). The ring bench therefore waits 2 ns before a run's first point and 1 ns after a change of code that turns a unit off (0.2 ns otherwise).

The `ring` bench loads the ring with the taps, the sampler and the output buffer into 100 fF, and sweeps all 128 band codes at 25% and 75% of supply, then nine points of the fine control at the band nearest 4 GHz. Each step is measured over 2.2 periods, and 4 periods at the fine-control points. The period allowed for is 1.1 times the corner's own slowest ring on a straight line in the code, found first by a short probe run at codes 127 and 0 at 25% of supply. The supply power is averaged over whole ring periods of the middle fine-control point. Carry steps are the period steps from 2^k − 1 to 2^k (k = 1 to 6) over the mean step of the band-centre period.

Figures from `signoff sim signoff/pll.toml ring --corner C` at ss and ff and at both crossings (`--at temp=-40`, `--at temp=125 --at vdd=0.665`), and from the clean-clone CI run at tt (schematic).

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V | Limit |
|---|---|---|---|---|---|---|
| Lowest frequency in the fine range (GHz) | 1.927 | 1.183 | 3.130 | 1.337 | 2.317 | at most 3.5 |
| Highest frequency in the fine range (GHz) | 6.650 | 4.687 | 9.086 | 5.526 | 6.627 | at least 4.5 |
| Least overlap of adjacent bands (band steps) | 1.76 | 1.12 | 2.46 | 1.46 | 1.94 | at least 0.333 |
| Least fine span, 25 to 75% of supply (%) | 4.76 | 4.33 | 4.93 | 5.20 | 4.18 | |
| Largest band step (%) | 1.75 | 2.05 | 1.47 | 2.13 | 1.45 | |
| Carry steps over the mean step, least and greatest | 0.95, 1.24 | 0.94, 1.26 | 0.96, 1.37 | 0.95, 1.15 | 0.97, 1.38 | |
| Period bow against the straight line (%) | 0.96 | 1.21 | 0.83 | 1.01 | 0.70 | |
| Local Kvco at the 4 GHz band, least and greatest (MHz/V) | 509, 667 | 485, 673 | 460, 718 | 537, 797 | 462, 611 | |
| Ratio of greatest to least local Kvco | 1.311 | 1.389 | 1.562 | 1.483 | 1.320 | at most 1.4 (project row `kvco_window`) |
| Band and fine control of 4 GHz (V) | 35, 0.313 | 7, 0.303 | 89, 0.384 | 16, 0.377 | 46, 0.327 | |
| Ring, taps and output buffer power at 4 GHz (mW) | 0.752, 0.058, 0.273 | 0.474, 0.051, 0.242 | 1.198, 0.068, 0.307 | 0.509, 0.048, 0.238 | 0.757, 0.058, 0.253 | |
| CPU time (min) | 13.8 | 37.2 | 28.1 | 43.0 | 38.9 | |

The ss, ff and crossing runs waited 1 ns after every change of code. The local Kvco falls in the top eighth of the window at every corner, where the tail is pulled near ground and the ring's stacked pull-down limits its current, and the cold ff corner spreads the flavours' peaks further apart. At ff the ratio is 1.562 against the project row's 1.4, and thirteen changes of the tune did not bring it under (`doc/failures/ring-kvco-window-ff.md`, `signoff/pending`). The period bows by up to 1.2% from the straight line in the code, against the 0.4% that the finder budget gives the shape of W(code). The tuning curve at tt is in `doc/plots/ring_tuning_tt.png`.

Every device carries junction areas and perimeters from the design rules, written once in `cells/junction.spice` and included by the sign-off header and the block benches: per fin, the fin pitch of 27 nm times half the 34 nm between gates, and a perimeter of the fin pitch plus twice 17 nm, since the gate edges bear none (ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4). The kit's model cards set no junction capacitance and zero fringe capacitance, so BSIM-CMG's own densities act (bulkmod 1, CJS 5e-4 F/m² and CJSWS 5e-10 F/m). With them the ring and its loads run at 0.70 of their speed without them at code 0 (6.499 against 9.295 GHz at tt and mid-rail, ring runs, schematic), within the 0.45 to 0.8 of schematic speed that extracted rings show. At code 127 the ratio is 0.95 (1.979 against 2.083 GHz), because the band's ideal capacitors set the slow end. Fringe capacitance and wiring beyond `cwire` are not in the figures.

## Band drivers

`band_drive` takes the logic's band outputs and drives the ring's band lines, one chain of four inverters a bit, so the polarity is kept. Its ports are `vdd vss band_in6 … band_in0 band6 … band0`, and `pll_core` and `finder_core` place it between their band inputs and the ring's lines (`ring_band6` to `ring_band0`). Every bit has the same 2-fin and 8-fin first stages, so each band input loads the logic alike. The third and last stages scale with the bit's load, the gates of eight switches of 2^k fins and of the release inverter (576 fins on bit 6, 10 on bit 0), at a fanout of about 4 each. A smaller bit pads its second stage with an idle inverter up to the 32 fins of bit 6's third stage, so every stage of every bit works at the same fanout and the delays track over corners. The small bits' stages sit slightly above their share, because wire and junction loads weigh more on them, and each last stage's NMOS is a third wider than its PMOS, because a rising line that turns switches on is the heavier edge.

The block bench `benches/band_drive.py` drives the inputs from 100 Ω sources with 20 ps edges into the running ring at mid-rail and steps the code 63, 64, 63, 0, 127, 0. Each bit's delay runs from its input's mid-rail crossing to its line's, and the skew is the greatest spread among the bits of one change of code. A bit that should change and does not, or one that should hold and crosses mid-rail, fails the bench. It runs in the sign-off at tt, ss and ff (project row `band_skew`, at most 10 ps), and `--all` adds both crossings.

| Corner | Skew (ps) | Longest delay (ps) |
|---|---|---|
| tt | 2.41 | 40.6 |
| ss | 3.45 | 53.4 |
| ff | 2.08 | 32.0 |
| ss, −40 °C | 2.69 | 47.5 |
| ff, 125 °C, 0.665 V | 2.63 | 40.0 |

The figures are from `benches/band_drive.py --all` (schematic). With equal last-stage devices and every bit's stages at their exact share, the lower bits lagged bit 6 by up to 9 ps at ss and the skew reached 11.8 ps (failure note "Band drivers' small bits lagged bit 6").

The ring bench drives the band through `band_drive`, each band source changing 50 ps before its step so that the band lands on the ring at the step's start. At tt it gives 1.927 to 6.650 GHz, 1.77 steps of overlap and a local Kvco ratio of 1.312, the figures of the clean-clone CI run without the drivers to within 0.01 step (`signoff sim signoff/pll.toml ring --corner tt`, schematic, 13.3 CPU minutes). The finder bench reads the band and the ring's frequency from 1 ns after the band has landed on the ring's lines, which it finds from their last mid-rail crossing after the write, and fails when that comes more than 200 ps after the preset's fall or when the lines carry another code than the logic's outputs. At tt and ratio 16 it read −0.689% at band 36, written on the 12th edge and landed 49 ps after the preset's fall (finder run at one ratio, schematic, 9.1 CPU minutes). The CI run without the drivers read +0.47% at that ratio, and the difference is about one band step from the counts.

## Sampler and pump

The pump pulse comes from three replica inverters that slew scaled capacitors as the taps slew the holds, so the sampled slope times the pulse width holds over corners. The transconductor is four degenerated segments that the gain code enables in turn, at 335 kΩ·fin. The up path copies the segments of `hold_n` through one mirror and the down path those of `hold_p` through two, and every mirror is three stacked slvt devices, which move the mirror ratio by about 15% for a 15 mV offset against 46% for the former single 8-fin lvt devices. While the pulse is off, the mirror outputs run into diodes near mid-rail, so the stacks stay in saturation. The output switches act only while `pump_pulse` and `pump_en` are high and the preset is low, through a 3-input NAND whose enable stays within 4% of the pulse width at tt, ss and ff (`sspd_pulses` bench). The figures below come from the charge bench (`benches/sspd.py charge`, code 2 alone at the crossings, schematic). Q'·R is Q' times the loop filter's R at the corner. `doc/block_benches.md` has the whole bench.

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V |
|---|---|---|---|---|---|
| Q' at codes 0, 1, 2, 3 (fC/ps) | 0.0691, 0.0952, 0.1314, 0.1764 | 0.0641, 0.0861, 0.1150, 0.1402 | 0.0719, 0.1076, 0.1426, 0.1936 | 0.1164 at code 2 | 0.1229 at code 2 |
| Q'·R at code 2 (V) | 2.63 | 2.76 | 2.28 | 2.79 | 1.97 |
| Sampled slope, pump pulse (mV/ps, ps) | 27.4, 82.0 | 17.2, 138.2 | 43.8, 47.8 | 20.3, 121.8 | 29.4, 64.5 |
| Sampled curve linear to, code 2 (fC) | 1.31 | 2.13 | 0.72 | 0.83 | 1.20 |
| Leakage into `vctrl` or `zero` with everything off, 25 to 75% of supply (nA) | 0.55 | 0.52 | 0.86 | 0.33 | 1.26 |

Q'·R spreads 1.97 to 2.79 V, ±17.4% about its middle against the plan's ±15%, and ±9.5% over tt, ss and ff. The transconductance times R stays within ±5.5% over all five, so the spread is that of the sampled slope times the pulse width, which the pulse replica holds only to −14% at ff, 125 °C and 0.665 V and +12% at ss and −40 °C. Of three changes of the replica tried on copies of the cells, inverters through an always-on one-fin slvt pass gate held ±10.3% with the track window and pulse limits kept, and it is not adopted until the benches that depend on the pulse have run on it (failure note "Pulse replica changes for the pump's Q'·R spread", scratch charge bench runs, schematic). The four codes span 2.56, 2.19 and 2.69 to 1 at tt, ss and ff against about 3 to 1, and the sampled curve is linear to less than 1.4 fC at several codes and corners, while the pump alone stays linear past 1.44 fC at code 2 at every corner and over the mismatch seeds (`signoff/pending`).

Over seeds 1 to 5 of 15 mV on every device at tt, Q' at code 2 moves by up to 20.6% against 15% (sign-off bench `charge_mismatch`, 10.3 CPU minutes), from +36% with the former mirrors. About half of the move is the pump's zero shifting along the curved charge curve (failure note "Pump charge slope moved by its mirrors under mismatch").

The preset drives `zero` and `vctrl` from one divider through a 200-fin rvt pass device each. It measures 259, 349 and 182 Ω at tt, ss and ff and 210 Ω at ff, 125 °C and 0.665 V, against 400 Ω, and 494 Ω (8.4 mV under 17 µA) at ss and −40 °C (`sspd_preset` bench). Both crossing misses stand in `signoff/pending`.

## Loop model

The model in `model/` steps the loop one reference period at a time: the filter is solved exactly between events with the matrix exponential, the ring's phase is integrated over 16 sub-steps a period plus the pump pulse's edges and the falling edge, and the sampler sees the timing error at each reference edge through the fitted charge curve. A band written in lock takes effect on the falling edge, as `pll_ctrl` writes it, so the ring runs the first half of that period at the old band and the second half at the new one, while a write outside lock takes effect on the rising edge. The drift step's charge enters over its whole reference cycle, split between `vctrl` and `zero` as C2 to C1, as the cell delivers it, and the static currents that the ring, pump, drift-step source and comparator draw from `vctrl` and `zero` with the pump quiet act on every released cycle.

The `model` bench fits the model at its corner from block runs only: the ring with its loads at five band codes and thirteen points of the fine control (two past each end of the window), the sampler and pump's charge over a whole ring period at code 1 with four points at every code, the steering current, preset and quiet currents from one transient of `gm_pump` with the drift-step source and comparator idle on the same nodes and both nodes held, the ring's own draw from `vctrl` at 30, 50 and 70% of supply, the drift-step charge a code each way from steps of 8 and 22 codes into the real filter, the comparator's five thresholds (the upper comparator's 30% trip with `trip_low` among them), and the loop filter's R, C1 and C2 from an AC sweep of `loop_filter`. Each plant records the sha256 of the leaf cells that it was fitted from (`model.plant.cells_digest`). The bench then runs `pll_ctrl` in Icarus through cocotb with that plant from reset at ratios 14 to 18, and takes bandwidth and peaking over ratios 14 to 18, R at 0.8, 1 and 1.2 and C at 0.85, 1 and 1.15 of nominal, and `vctrl` at 25, 50 and 75% of supply. At every one of those points the gain code is chosen again from the trip span, as `pll_ctrl` chooses it, with the loop locked anywhere in the window and with the span between the two trips as measured, 25.8 mV narrower and 25.8 mV wider (the comparator's worst threshold move over its mismatch seeds), and every code so chosen is taken.

The gain code follows the trip span S, the 32-period count at the upper comparator's 70% trip less the count at its 30% trip, in eighths of a ring cycle (about 256 (f(v70) − f(v30))/fref). With M the ratio, `pll_ctrl` compares 64 S with t·M for each threshold t, so that the code follows Kvco/f0 over a fixed share of VDD.

| Condition | Gain code |
|---|---|
| 64 S < t1 M | 3 |
| t1 M ≤ 64 S < t2 M | 2 |
| t2 M ≤ 64 S < t3 M | 1 |
| 64 S ≥ t3 M | 0 |

The thresholds t1, t2 and t3 are 354, 457 and 512 (`model.fit.TRIP_LIMITS`, the reset values of GAIN_LIMITS). They come from `model.fit.trip_limits` over the plants of the runs below: of the thresholds that keep the gain products of every code that a plant can pick within those that hold the bandwidth and peaking rows over the filter spread, those with the greatest least margin at tt, ss and ff are taken, then those with the greatest margins at the four crossings. Every plant of this build then picks code 0.

Figures of the clean-clone CI run of this build, whose model runs take each crossing at its own corner. The fitted values are schematic and the loop figures model.

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V | Limit |
|---|---|---|---|---|---|---|
| Local Kvco at mid-rail, 4 GHz band (MHz/V) | 549 | 488 | 554 | 634 | 563 |  |
| Q' at code 1 (fC/ps) | 0.096 | 0.086 | 0.110 | 0.084 | 0.093 |  |
| Upper comparator's 30% trip, its 70% trip (V) | 0.2018, 0.4930 | 0.1973, 0.4700 | 0.2048, 0.5174 | 0.1958, 0.4700 | 0.1883, 0.4684 |  |
| 64 S/M over the window | 704 to 742 | 596 to 623 | 793 to 839 | 742 to 784 | 628 to 658 |  |
| Gain code chosen, model and `pll_ctrl` | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |  |
| Drift-step charge a code, up and down (of 1/64 test charge) | 0.981, 0.984 | 1.028, 1.008 | 0.981, 1.032 | 0.941, 0.910 | 1.020, 1.041 |  |
| Quiet currents into `vctrl` and `zero` at mid-rail (nA) | −0.19, −0.17 | −0.29, −0.13 | −0.02, −0.27 | −0.13, −0.09 | −0.20, −0.22 |  |
| Gain product against the design centre | 0.78 to 1.23 | 0.72 to 1.20 | 0.72 to 1.33 | 0.47 to 1.27 | 0.72 to 1.28 |  |
| Least closed-loop bandwidth (MHz) | 5.58 | 5.21 | 5.19 | 3.58 | 5.17 | at least 4 |
| Greatest closed-loop bandwidth (MHz) | 14.20 | 13.84 | 15.32 | 14.72 | 14.72 | at most 20 |
| Greatest peaking (dB) | 1.56 | 1.65 | 1.65 | 2.22 | 1.66 | at most 2 |
| Lock from reset to within 5 ps, worst ratio (us) | 3.39 | 3.39 | 3.51 | 3.57 | 3.50 | at most 4 |
| Drift step at the carry, residual (%), slips | 0.035, 0 | 0.026, 0 | 0.017, 0 | 0.058, 0 | 0.028, 0 | at most 0.05, none |
| CPU time (min) | 9.7 | 8.7 | 11.2 | 9.6 | 8.9 |  |

At the passive crossings, ss with R at 0.8 and C at 0.85 of nominal and ff with R at 1.2 and C at 1.15, the same runs give 5.89 to 15.07 MHz and 1.50 dB, and 4.46 to 12.77 MHz and 1.86 dB, at gain code 0, with lock within 3.38 and 3.40 us and drift residuals of 0.033 and 0.040%. The quiet currents stay under 1.2 nA at every corner and crossing at mid-rail and 75% of supply, and reach 4.7 nA out of `vctrl` at 30% at ff, about 0.02 fC a cycle against 0.1 fC a picosecond of the charge slope, so they move the loop by under 0.2 ps. At ss and −40 °C the ring's local Kvco falls to 293 MHz/V at 25% of supply against 634 at mid-rail, so the gain product spreads 2.7 to 1 over ratios and the window, and no code holds both bandwidth rows and the peaking row there (code 1 gives 20.9 MHz, `signoff/pending`). The drift step's code comes from `pll_ctrl`'s two trial steps at each window edge against the finder's band step at the lock band (Drift step). It meets 0.05% at tt, ss and ff and at ff, 125 °C and 0.665 V, and leaves 0.058% at ss and −40 °C (`signoff/pending`).

## Logic

`pll_ctrl` maps to 14088 generic cells with no latch in Yosys (`make synth`). The `logic` bench runs it in Icarus through cocotb with the loop model in the loop, at each corner's plant from `tests/cases/`, and the reset test. The plants carry a digest of the cells that they were fitted from, and the bench fails when the cells in the tree differ. Every case asserts in cocotb. Figures from a run of the bench on this build (`benches/logic.py`, all cases).

| Cases | Result |
|---|---|
| The plants against the cells (`plant_cells`) | digests agree |
| Every ratio 14 to 18 at tt, ss and ff from reset (15 cases) | band within 1.5% of target (−0.58 to +1.19%), written at cycle 12; within 5 ps of the locked phase in 2.92 to 3.51 us; `locked` asserted at 12.12 to 12.49 us |
| A ratio out of reach at each corner (M = 29, 21 and 12) | `cal_fail` raised by cycle 12, never locked (`unreachable_flagged = 3`) |
| A band-127 record whose snapshots never agree, a count stuck at band 0, and a count stuck in a valid state (`finder_upset`, `counter_stall`, `counter_stall_valid`) | `cal_fail` raised 16 cycles into R127, at R0's bound, and at cycle 6 from the band-0 count's upper limit, preset held, never locked |
| A code just past either end | clamped with no flag |
| A finder 1.4% slow with a 2% fine span | band stepped at the window limit, then locked |
| A finder landing within 0.05% (`finder_exact`) | trip span 180 against the model's 180.6 eighths, chords 91 and 92 against 90.8 and 92.1 |
| Plants whose trip measure sits 5% either side of each threshold | each picks the code on its own side |
| A dead pump with the ring 1.008 MHz, 120 kHz and 50 kHz above 4 GHz | never locked over eleven lock checks |
| A slip of one and then three ring cycles in lock | loss of lock reported, LOSS_COUNT 1, relocked |
| A temperature ramp through two band steps each way at tt, ss and ff, the 63 to 64 carry among them, with the ring at its local Kvco limit, and again on plants with Kvco or the steering current moved by ±30% | no slip, lock kept, residual frequency jump within 0.047%, step size within 3% and half a code of the exact one |
| `band_override` set in lock, and a restart under it | no band step and no charge, and lock from the override band within 5 ps at 1.65 us |
| Reset in the middle of the fine FLL; APB reads and writes through cocotbext-apb | pass |
| All 69 cases and the plant check | `failures = 0` |
| Reset test: resets of 1, 2, 5 and 17 cycles and asynchronous resets mid-sequence | `unknown_outputs = 0` |

## TDC and counter

The counter is a 7-bit maximal-length register of TSPC flops (`tspc_counter_flop`, written once and instanced seven times) on the gated rising edge of `tdc0`, so every dynamic node is refreshed within one ring cycle while it counts, and it runs 127 states, more than the 115 ring cycles of three reference periods of the fastest ring (code 0 at ff). The synchronisers that time the snapshot and the snapshot latches that drive `count7..count0` stay static. `cnt_en` low stops the clock and clears every flop. The counter holds 294 transistors against 311 for the static register it replaced, so the whole core fell only from 732 to 715 devices. The decode in `pll_ctrl` and in the model did not change. With junction areas the one-fin stages of the counter's synchronisers, snapshot latches and pulse driver were too slow: the rising synchroniser decided 18 ps ahead of the phase flops at ss, and the level reached the level latch too late at 5.75 GHz. Those stages now have two to four fins, and every arrival decodes at tt, ss and ff and at both crossings (`tdc` bench, schematic). Under mismatch the snapshot pulse, which an 8-fin NOR gate drove straight into the eight latches, peaked at only 0.52 to 0.63 V and left some latches unwritten, which stalled two seeds of the finder's mismatch bench (failure note "Counter snapshot pulse too weak to write its latches under mismatch"). The NOR gate now drives a pair of 4-fin inverters, the middle inverter of its delay chain is stacked to widen the pulse by about one gate delay, and the second synchroniser's slave has 2 fins. The pulse then reaches the rail, is 22 to 45 ps wide from ff at 9.5 GHz to ss at 5.75 GHz, and closes 7 to 15 ps before the state moves (scratch runs of the tdc deck with and without 15 mV seeds, schematic).

The `tdc` bench drives the eight phases from kit inverters at the slowest and the fastest ring that the finder meets at the corner's process (1.15 GHz, and 7.0, 5.75 and 9.5 GHz at tt, ss and ff, the ring bench's ends with about 3% added) and checks the count and phase code at each reference arrival, after two arrivals with the enables low. Each deck sweeps three arrivals 15 ps apart across a rising and a falling edge of `tdc0` in turn, and adds one arrival at the middle of each eighth of the ring cycle that the sweeps leave, so that every eighth holds an arrival (8 to 12 arrivals a deck). The slowest ring's arrivals are at least 2.1 ns apart, and the settling of an arrival is the last time any phase or count output comes within 10% of supply of the rail that it holds at the next arrival, so a settling past the 2000 ps of `tdc_settle` is printed over the limit. The faster ring's arrivals are four cycles apart, and an output that still moves when the words are read, 50 ps before the next arrival, fails the run. Figures from the clean-clone CI run (schematic). The slowest ring holds the counter's outputs longest, so the settling comes within 75 ps of the row's 2000 ps at ss.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Arrivals with a count or phase error | 0 of 20 | 0 of 22 | 0 of 20 | 0 (project row `tdc_code_errors`) |
| Outputs settled after the reference edge, slow and fast ring (ps) | 1865 | 1925 | 1833 | 2000 (project row `tdc_settle`) |
| CPU time of the bench (min) | 5.3 | 6.2 | 5.3 | |

`make bench-tdc` runs a fuller schedule of sixteen coarse arrivals and nine-point sweeps in 5 ps steps, whose middle rising arrival is on the edge on which the count wraps, at every corner and at both crossings. At both crossings it has run on this build (`benches/block.py` runs, schematic): no arrival in error of 56 at ss and −40 °C at 1.15 and 5.75 GHz, settled within 1900 ps, and none of 52 at ff, 125 °C and 0.665 V at 2.0 and 7.4 GHz, settled within 1130 ps. At tt, ss and ff it has not run with the present schedule or with junction areas. Before both, with 34 arrivals a deck four ring cycles apart and the settling read as the last mid-rail crossing up to 50 ps before the next arrival, it gave the figures below (schematic).

| Figure | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V | Limit |
|---|---|---|---|---|---|---|
| Arrivals with a count or phase error | 0 of 68 | 0 of 68 | 0 of 68 | 0 of 44 | 0 of 68 at 2.0 and 7.4 GHz | 0 |
| Count settled after the reference edge, slow and fast ring (ps) | 1119, 404 | 1167, 523 | 1085, 288 | 1144, 501 | 1114, 382 | 2000 |

At ff, 125 °C and 0.665 V the ring spans only 2.61 to 7.22 GHz (ring bench at that crossing, schematic), so `make bench-tdc` runs that crossing at 2.0 and 7.4 GHz, where every arrival decodes. A deck with the ff process's 9.9 GHz ring miscounts 6 of 22 arrivals at that crossing, a ring speed the oscillator does not reach there. The planted fault `counter_state_wire` (one flop of the register fed with the wrong phase of its neighbour) makes 20 of 20 arrivals of the sign-off bench decode wrong at tt, 21 of 22 at ss and 20 of 20 at ff (`signoff sim` of the patched cells, schematic), against 34 to 42 of the former schedule's 44.

## Frequency finder on transistors

The `finder` bench runs the finder's own core (`cells/finder_core.spice`, not listed in the sign-off cells, like `pll_core`) with `pll_ctrl` in Icarus inside ngspice through d_cosim, one ratio a run. The core holds the reference buffer, the ring, taps, TDC flops and counter, and the preset path (pump with its pulse input low, loop filter and bias) on transistors, with the sampler held on the taps and the output buffer into 100 fF as loads. The pulse generator, window comparator and drift step play no part before the band is read and are left out, which leaves 623 devices against 809 in `pll_core`. A wrapper gathers the logic's inputs into one vector and its outputs into another. The buffered `ref_clk` clocks the logic through an adc_bridge (5 ps), the d_cosim output delay is 30 ps, and every output reaches the core through kit inverters, the band outputs through stages of 4 fins at bit 0 up to 256 fins at bit 6, since `band6` carried 11880 fins of switch gate on the ring before junction areas (576 fins of switch and inverter gate now). The run starts from an operating point held at the power-up's levels with the ring's devices in place, each ratio has its own reference delay (2.500 to 2.729 ns), and the band error is the ring's frequency over eight periods from 1 ns after the write, against M·250 MHz. `pll_ctrl` writes the band on the 12th reference edge after reset release: two edges of reset synchroniser, three periods at band 0, one settling period and three at band 127, and a divide of two rounds of five quotient bits that starts on the edge ending the last count and loads the band from its last round.

Each run takes its time step from the fastest ring it meets, band 0 at its corner. A probe of the held core at band 0 (reset levels held, the ring let go from its power-up, 2.2 ns at 2.22 ps) measures that ring, the finder run takes 100 steps of its cycle, and the run reads its own band-0 frequency before the first band write and fails if its ring got fewer than 98 steps a cycle. On the ring without junction areas, at ratio 14, 100 against 200 steps of band 0 put the ring at 6.71419 against 6.71640 GHz at tt and 9.46291 against 9.46612 GHz at ff, 0.033% and 0.034% apart (finder deck cut at 8 ns, and the whole run at ff, schematic), within the 0.05% rule. The band error at 200 steps has not run, since such a run takes about 47 CPU minutes at ff. The former fixed step of 2.22 ps gave the ff band-0 ring only 47.6 steps a cycle.

Figures from the clean-clone CI run of this build (schematic).

| Figure | M = 14 | M = 15 | M = 16 | M = 17 | M = 18 | Limit |
|---|---|---|---|---|---|---|
| Band error at tt (%) | +0.216 | +0.426 | +0.466 | +0.123 | +0.430 | within ±1.5 |
| Band written at tt | 48 | 41 | 35 | 30 | 25 | |
| CPU a run at tt (min) | 10.2 | 9.7 | 10.6 | 10.4 | 9.3 | 10 (plan) |
| Band error at ss (%) | +1.220 | +1.098 | +0.191 | -0.407 | -0.118 | within ±1.5 |
| Band written at ss | 14 | 10 | 7 | 4 | 1 | |
| CPU a run at ss (min) | 8.2 | 8.3 | 6.6 | 7.2 | 7.0 | 10 (plan) |
| Band error at ff (%) | -0.924 | -0.488 | -0.239 | -0.555 | -0.015 | within ±1.5 |
| Band written at ff | 113 | 100 | 89 | 80 | 71 | |
| CPU a run at ff (min) | 14.3 | 12.2 | 11.8 | 14.1 | 13.5 | 10 (plan) |

Every band was written on the 12th reference edge after reset release. Band 0 ran at 6.5034, 4.5929 and 8.8924 GHz at tt, ss and ff, so the step was 1.5378, 2.1779 and 1.1263 ps. The largest band errors, at ss, follow the bow of the ring's period against code (1.2% at ss in the ring bench), against the 0.4% that the finder budget gives the shape of W(code).

`vctrl` moves at most 1.5 mV over the read window. The ff runs used to stop with "timestep too small" at their start: the reference input, driven from 50 ohm into a few fF, rang under the trapezoidal rule after a start from `uic`, and ngspice forces `trtol` to 1 when XSPICE devices are present. A start from a held operating point and `xmu` at 0.49 mend it, and the same ringing stops any run whose maximum step is much above 2 ps (failure note "Finder decks with a larger step stopped at their start").

On an otherwise idle machine a run takes 6.6 to 8.3 CPU minutes at ss, 9.3 to 10.6 at tt and 11.8 to 14.3 at ff, so the ff runs and three tt runs are over the plan's 10 CPU minutes. At tt and ratio 14 and the former 2.22 ps step it took 766 s: power-up 86, lead to reset release 9, reset synchroniser 156, band-0 count 151, settling at band 127 41, band-127 count 146, divide 120 and read window 56. At ff and 1.058 ps the run itself took 1403 s, of which 328 s at band 0, 321 at band 127, 235 in the divide and 105 in the read window. Device evaluation takes about 90% of it at 3.6 to 3.9 Newton iterations a step, every step is the maximum step, and a run keeps one maximum step to its end, so the band-127 count, the divide and the read window pay for band 0's step (failure note "Finder runs over the 10-minute CPU aim", `signoff/pending`).

## Drift step

The `drift_step` cell delivers the compensating charge of a drift step within the reference cycle of the band write. It is a seven-bit current of about 5.5 uA a code, mirrored at device ratios from the steering source, gated by the one-cycle `step_up` or `step_dn` pulse from `pll_ctrl` and split 78 to 2 between `zero` and `vctrl`, in proportion to C1 and C2, so both nodes move together. 64 codes over one reference cycle make the test charge of 20 cycles of steering, so the current and capacitance cancel in the step's ratio to the test charge. The plan gives `step_size` six bits of 1/32 of the test charge, and the cell has seven of 1/64, since a code of 1/32 was 9 to 12% of a band step at the carry (failure note "Drift step left 0.065% at tt with a step code of 1/32 of the test charge", `signoff/pending`). `doc/block_benches.md` has the block bench (`make bench-drift`).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Step over its share of the test charge, codes 16 to 64 | 0.97 to 0.99 | 1.00 to 1.05 | 0.97 to 1.03 | |
| `vctrl` against `zero` after the pulse, worst code (%) | −2.17 | −1.93 | −2.36 | |
| Model drift step at the 63 to 64 carry, slips | 0 | 0 | 0 | 0 (project row `drift_slips`) |
| Model drift step, residual frequency jump (%) | 0.0351 | 0.0263 | 0.0169 | at most 0.05 (project row `drift_residual`) |
| Model drift step, excursion on every output edge (ps) | 5.58 | 4.69 | 3.33 | |

The model figures come from the clean-clone CI run of this build, both ways across the carry and with the local Kvco scaled by 1/1.4, 1 and 1.4 (model fitted from schematic block runs), and the step block figures from `make bench-drift` on this build (schematic). The step code comes from `pll_ctrl`'s trial steps at each window edge, as the logic takes them. The first trial's size is the chord's scaled by the band step over its count change, and the second stands on the secant through both trials, or on both counts pooled when the first kept its size. The band step is taken at the lock band against the band's own period with the fine control at the preset. Taken as M times the reference, as before, it carried the fine control's share and read 4% low at the bottom of the window at tt. The codes land within 0.1 to 1.0 of the exact ones at tt, ss and ff (23 against 23.95 upward at tt with the local Kvco at 1). At ss and −40 °C, 43 against 44.90 leaves 0.058%, because the trial sits at the window edge while the step starts 2 mV beyond it, and the local Kvco changes by 3.5% over those 2 mV there (`signoff/pending`). The model writes the band on the falling edge in lock and takes the excursion at every sample time of each period, so even an exact step shows the peak of about (Δf/f)·Tref/8 that a ramp over the whole cycle leaves about a mid-cycle write (3.6 to 3.9 ps at tt). It reads 6.75 ps at ss and −40 °C and 7.68 ps at ff, 125 °C and 0.665 V, over the 6 ps of the deterministic-jitter row, which no model row judges (`signoff/pending`, model-drift-excursion). With the former code of 1/32, the residual was 0.0648% at tt, 0.112% at ss and −40 °C and 0.090% at ff, 125 °C and 0.665 V in the clean-clone CI run of the build before.

The `drift` bench runs the whole core on transistors at tt through a drift step in lock at the product's 250 MHz reference, across the 31 to 32 carry, where six bits change and the output runs near 4.1 GHz. The step up, from band 31 to 32, is written with `vctrl` 2 mV under 25% of supply, and the step down, from 32 to 31, with `vctrl` 2 mV over 75%. No ratio puts either band at its window edge at 25 °C, so each direction first finds, from ring runs with their loads at its band and `vctrl`, the ratio M and the temperature that put the ring at M·250 MHz, searching the two ratios nearest to reach and keeping the one whose temperature lies nearest 25 °C. Every later run of that direction is made at that temperature. The step code is the one that `pll_ctrl` writes from its own trials: the finder's counts at bands 0 and 127, the chord over one test charge from the window edge, and the two trial steps at the edge, each trial's count taken from a ring run at the `vctrl` that the `drift_step` cell's own charge for that code leaves there. The loop bench's machinery then makes the settled lock at that band (held runs of the behavioural core for the locked phase, an eight-cycle settling run), and the whole core starts from it at 150 steps a ring cycle. The step's charge starts on the third reference edge and lasts that cycle, and the band is written on the falling edge inside it through `band_drive`, each with the logic's timing. The run lasts 30 cycles after the write, about four closed-loop time constants at the least bandwidth that the specification allows.

The TIE of every rising `clk_out` edge is taken against an ideal clock of period Tref/M fitted to the edges before the write. The excursion is the peak move of that TIE from the write on, and a direction counts as settled once the TIE has turned and lies within 5 ps of its value before the write over the run's last reference period. Slips are output cycles gained or lost against M in each reference period, and the residual is the ring's frequency over the cycle after the step's charge against the cycle before it. The model's own figures for the same code come from `model.drift` on the plant fitted from the same held runs, with the band step of the ring runs at both bands and the cell's charge a code.

| Figure | 31 to 32 | 32 to 31 | Limit |
|---|---|---|---|
| Temperature (°C), ratio | 52.9, 16 | 28.4, 17 | |
| Band step in the ring runs at the lock point (%) | −1.289 | +1.327 | |
| Band step from the finder's counts (quarters of an eighth, %) | 188, 1.150 | 199, 1.146 | |
| First size, second size, code written (1/64 of the test charge) | 31, 30, 29 | 34, 38, 37 | |
| Code that the model finds exact | 36.6 | 43.0 | |
| Output cycles slipped in 30 cycles | 0 | 0 | 0 (project row `drift_bench_slips`) |
| Residual frequency jump (%) | −0.234 | +0.370 | at most 0.05 (project row `drift_bench_residual`) |
| TIE excursion (ps) | +102.3 | −51.3 | at most 6 (project row `drift_bench_excursion`) |
| TIE at the run's end (ps) | +101.7 | −27.8 | within 5 (project row `drift_bench_settled`) |
| Shortest and longest output period against the locked one (%) | −0.34, +1.97 | −0.98, +0.34 | |
| Band bits landed after the falling edge's write (ps) | 56.6 to 59.1 | 55.1 to 57.9 | |
| Model on the same code: slips, excursion (ps), residual (%) | 1 in 400 cycles, 323, −0.274 | 0, 39.7, +0.182 | |
| CPU, wall (min) | 48.8, 50.6 | 50.9, 52.5 | |

The figures are from the clean-clone CI run of this build (schematic, model beside it), the same to the last digit as a `signoff sim` of the bench at tt before it, and both directions miss residual, excursion and settling (`signoff/pending`). The codes follow the finder's mean band step within a code, but the carry is 1.12 and 1.16 times that step, which accounts for 0.14 and 0.18% of the residuals (failure note "Drift step at the 31 to 32 carry left 0.23 and 0.37% at the product reference"). The rest agrees in sign and roughly in size with the lag of the drift-step source's split, which block runs measured but this run does not separate. The source divides its charge 78 to 2 as C1 to C2, while `vctrl` also carries 61 to 111 fF of tune gates, preset and comparator input, so `vctrl` trails `zero` by 12 to 19 mV at tt for the cycle after a step and relaxes over 5 to 10 ns (failure note "Drift-step split left vctrl behind zero under the ring's load"). The carry itself kicks the ring's phase late by 3 to 7 ps at 31 to 32 and 16 to 23 ps at 63 to 64, because the units turning off clamp on their lift diodes for about a nanosecond while the new units are grounded at once (failure note "Band carries loaded the ring twice and kicked its phase"). Upward, the TIE was still rising by 1.3 ps a cycle at the run's end, and the model on the same code slips one cycle.

The step size must follow the code change that it makes. At tt, 14 of the 46 one-code changes that drift tracking can make inside 3.5 to 4.5 GHz differ from the finder's band step by more than 0.05% of frequency, the carries by up to 0.21% and a bit-0 step by up to −0.08% (the ring bench's 128 codes at 25 and 75% of supply at tt on this build, schematic). A step measured at the lock band and its neighbours therefore serves the first step each way and no later one, and unit-weighted low bits must also hold bit 0 to its share. Neither is built yet (`signoff/pending`, drift-step-sizing).

## Closed loop

The `loop` bench runs the closed loop at ratio 16 in the specification's two-run arrangement, at the pump gain code that `pll_ctrl` chooses at that corner (the trip span of the corner's fitted plant in `tests/cases/` at ratio 16 against the reset thresholds of its register block, code 0 at every corner).

Figures quoted in the paragraphs below that the table does not give come from the CI run of the build before junction areas were given.

It first finds the band and `vctrl` of 4 GHz on the ring with its real loads (ring, taps, output buffer into 100 fF, sampler held, flop loads and the loop filter), recording one period of every ring node and of the ring's tail against phase, and the current that the ring draws from `vctrl` (−0.6 nA at tt). It measures the input load that the TDC flops and counter leave on each `tdc` net and on `ref_clk` with both gated off, and runs the whole core once with `vctrl` held for its own frequency, which is 57 to 145 ppm below the ring alone.

The settling run uses a behavioural core. The ring's eight nodes play the recorded period against a phase that integrates the fitted frequency law of `vctrl` at the corner, scaled to the whole core's frequency. The ring's fine tune and footer stay on transistors with their tail driven by its recorded waveform, so they load `vctrl` and draw its current as in the ring, and the flops and counter leave their measured input loads. The taps, output buffer, sampler, pulse generator, pump, filter, comparator, drift-step source and bias are on transistors, at 100 steps a ring cycle (`doc/failures/loop-behavioural-step.md`). The behavioural core first runs four reference cycles with `vctrl` held, which settles its quiet current into `vctrl` (118 nA at tt after 12 ns, 500 nA at the start), and its held runs from that state give the locked phase (the timing error at which the charge into `vctrl` over a whole reference period is zero). Each held run lasts three reference cycles at its own reference phase and reads the third, because a cycle's charge keeps 0.21 to 0.23 of the edge before's (`doc/failures/loop-ss-lock-error.md`). The settling run starts from a 30 ps phase error and lasts 40 cycles. Settled error and agreement come from it, the model taking the same step from the same held runs. The model's charge curve is a shape-preserving cubic through the held runs, it carries the share of the edge before that the held runs' first cycles give, and it starts from the settling run's `vctrl` and `zero` at its first edge and from the presettle's error, because the run's start from the stored state takes about 4 fC off the filter (failure note "Loop model ran ahead of the settling run at ff").

The transistor run starts the whole core from the settling run's final state: the sampler, pump, filter, comparator, drift-step source, bias, reference buffer and pulse generator as the settling run left them, and the ring, taps, output buffer, flops and counter as the whole core's own run left them. A ring restarted from a stored state loses tens of ps over its first periods (284, 261 and 254 ps at tt) and kicks `vctrl` about 5 mV at its first step, so `vctrl` and `zero` are held at their handed-over levels through switches that open at 3 ns, and a probe run of 4 ns from the same start finds the ring's phase. The first reference edge then meets the ring where the settling run's next edge would have (`doc/failures/loop-restart-kick.md`). The run lasts 24 cycles at 200 steps a ring cycle, with one lock-check wake-up (`tdc_en` and `cnt_en` high for five cycles from edge 8) and the comparator clocked on its 16-cycle schedule. Lock error, count errors, spur, DJ and power come from its last 20 cycles. The filter's charge gained in each cycle against that cycle's phase error is printed, but says little in lock, where the errors span under a picosecond and the comparator's clock and the wake-up move both. The correction shows instead in the return of the error after the wake-up (−2.12 to −1.21 ps at tt, −1.30 to −0.44 ps at ss, −2.30 to −2.06 ps at ff).

The held runs used to read the first cycle after the presettle, whose reference phase is not their own, so at ss the loop settled about 4 ps from their locked phase and the transistor run held 4.2 to 5.1 ps from it, over the 5 ps of lock_error. Read from the third cycle, the charge curve agrees with the settling run's own filter charge at the same error within about 0.01 fC a cycle at tt and ss, the locked phase moves by +1.3 ps at tt and −3.7 ps at ss, and the agreement with the model improves (`doc/failures/loop-ss-lock-error.md`). At tt and ff the settling run's slow tail (R·C1 of 188 and 128 ns) is still 2.0 and 3.0 ps from the locked phase after 40 cycles and keeps decaying through the transistor run. The transistor run took 21.6 to 22.6 CPU minutes in this build's clean-clone CI run, inside its budget of about 29.

Figures from the clean-clone CI run of this build (`signoff run`, schematic; agreement against the model).

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Gain code chosen by `pll_ctrl` | 0 | 0 | 0 |  |  |
| Band and `vctrl` of 4 GHz in the core (V) | 35, 0.3120 | 7, 0.3037 | 89, 0.3842 |  | ring runs and core run |
| Whole core against the ring alone (ppm) | −152 | −311 | −69 |  | core run |
| Ring's current from `vctrl` (nA) | −0.47 | −0.05 | −0.89 |  | ring runs |
| Local Kvco of the law at lock (MHz/V) | 546.5 | 512.3 | 572.3 |  | ring runs |
| Locked phase (ps) | −48.02 | −64.06 | −35.06 |  | held runs, behavioural core, third cycle |
| Held runs | 10 | 8 | 10 |  |  |
| Charge a cycle per ps of error at the chosen code (fC/ps) | 0.091 | 0.097 | 0.126 |  | held runs, behavioural core, third cycle |
| Share of the edge before in a cycle's charge | 0.232 | 0.201 | 0.221 |  | held runs, first cycle against third |
| Phase error at the first reference edge (ps) | 30.26 | 30.47 | 30.18 |  | settling run |
| Phase error at the end of the settling run (ps) | 1.052 | 0.655 | 1.487 | at most 5 | settling run |
| Largest difference of model and settling run, share of the step (%) | 4.95 | 9.10 | 3.23 | at most 20 | settling run and model |
| Phase error at the transistor run's first edge (ps) | −0.877 | −0.577 | −0.880 |  | transistor run |
| Largest phase error over the last 20 cycles (ps) | 1.377 | 1.354 | 1.279 | at most 5 | transistor run |
| Cycles of the last 20 without 16 output edges | 0 | 0 | 0 | 0 | transistor run |
| Reference spur from TIE (dBc) | −60.77 | −60.75 | −60.10 | at most −33 | transistor run |
| Reference spur from the output spectrum (dBc) | −56.01 | −55.52 | −55.91 |  | transistor run |
| Deterministic jitter, TIE peak to peak (ps) | 0.820 | 1.025 | 0.993 | at most 6 | transistor run |
| Supply power (mW) | 1.176 | 0.854 | 1.707 | at most 20 at tt | transistor run |
| Filter charge a cycle against phase error (fC/ps, printed) | 0.027 | 0.039 | 0.043 |  | transistor run |
| CPU a reference cycle: settling run, transistor run (s) | 15.3, 59.9 | 14.2, 58.6 | 15.1, 64.6 |  |  |
| CPU: ring runs with the core run, held runs, settling run, probe, transistor run (min) | 4.1, 11.6, 10.5, 0.9, 24.7 | 5.4, 9.1, 9.7, 0.8, 24.2 | 5.0, 12.0, 10.4, 0.9, 26.7 |  |  |
| Whole bench, CPU and wall (min) | 49.0, 43.4 | 46.0, 40.9 | 49.9, 43.1 |  |  |

The lock transient at tt from the clean-clone CI run of this build, the settling run and the transistor run against the model (schematic and model), is in `doc/plots/lock_transient_tt.png`.

The transistor run's density was checked at tt by running the whole bench again at 150 steps a ring cycle (`make loop-steps`), from the same lock point, held runs and settling run. Against 200 steps, DJ read 1.043 against 0.782 ps and spur −61.79 against −61.14 dBc, and the lock error 0.941 against 2.116 ps, so DJ is outside the 0.1 ps that would allow the lower density, and the run keeps 200 steps (`signoff sim` at tt and the make target, both with the held runs read on their third cycle, schematic). An earlier check, before the hold through the restart, gave DJ 1.704 against 1.634 ps and spur −62.01 against −61.28 dBc, but moved the lock error from 1.41 to 2.12 ps.

The whole-core settling run on transistors stays as `make loop-whole CORNER=X` (40 cycles from a 30 ps step at 200 steps a ring cycle, locked phase from held runs of the whole core). Its last results, at gain code 1 before the TSPC counter, were settled errors of 2.72 and 3.06 ps, held errors of 2.98 and 3.06 ps, DJ of 0.86 and 0.70 ps, spurs of −74.3 and −81.8 dBc and agreement of 3.9 and 17.2% at tt and ss, at 72 and 70 s of CPU a reference cycle (74 to 76 CPU minutes a corner), and in the clean-clone CI run of the build before this one, at tt, ss and ff, settled errors of 2.35, 3.45 and 0.90 ps, held errors of 2.61, 3.45 and 4.22 ps, DJ of 0.83, 0.68 and 3.64 ps, spurs of −74.7, −82.0 and −68.9 dBc and agreement of 3.6, 18.1 and 19.1% (schematic). It has not been run at gain code 2.

Earlier attempts at the two-run arrangement and their causes are in `doc/failures/loop-two-run-cpu.md`, `loop-behavioural-offset.md` and `loop-hold-run-start.md`.

## Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow: ss at −40 °C, ff at 125 °C with 0.665 V, and the passives against the transistors (ss with R at 0.8 and C at 0.85 of nominal, ff with R at 1.2 and C at 1.15). The model bench runs at all four crossings in the sign-off, each as project rows at its one corner, and its rows below come from the clean-clone CI run of this build (model fitted from schematic block runs). The oscillator's rows are from the ring with junction areas. The pump's and the band drivers' rows are from this build (Sampler and pump, Band drivers), and those of the pulse generator, preset, bias, window comparator and TDC from `benches/block.py` runs of their block benches at each crossing on this build (schematic), the TDC's with its full schedule and at the two temperature crossings only, since it holds no resistor or capacitor. Two of those runs fail a check of their own after printing the table's figures. The preset droops more than 7 mV at ss and −40 °C, and at ff, 125 °C and 0.665 V the comparator bench's trip state fails, as it did there before (Mismatch). The decks ran through `benches/block.py` with `--temp`, `--vdd` and `--param` overrides, the charge bench through `benches/sspd.py charge` with the same overrides, and the model bench through `benches/block.py` with every cell (schematic; loop figures model).

| Block | Figure | ss, −40 °C | ff, 125 °C, 0.665 V | ss, R 0.8, C 0.85 | ff, R 1.2, C 1.15 | Expected |
|---|---|---|---|---|---|---|
| Oscillator | Range over codes 0 to 127 at 25 and 75% (GHz) | 1.34 to 5.53 | 2.32 to 6.63 | | | 3.5 to 4.5 inside |
| | Band overlap (steps), local Kvco greatest over least | 1.46, 1.483 | 1.94, 1.320 | | | at least 0.33, at most 1.4 |
| Sampler and pump | Q' at code 2 (fC/ps) | 0.110 | 0.130 | 0.134 | 0.117 | 0.106 to 0.143 (±15% band of the corners) |
| | Pump alone linear to (uA, fC) | 12.1, 1.44 | 23.4, 1.48 | 18.7, 1.94 | 18.3, 1.11 | 14 uA, 1.4 fC |
| | Steering at mid-rail, up and down (uA) | 10.8, 10.9 | 25.9, 26.3 | 20.0, 22.6 | 12.8, 12.3 | about 16 |
| Pulse generator | Track window, pump pulse (ps) | 97.2, 123.4 | 82.2, 64.5 | 110.1, 105.7 | 65.4, 63.4 | window at least 50, pulse at most 150 |
| Preset | Source (V), resistance (ohm), droop under 17 uA (mV) | 0.332, 494, 8.4 | 0.337, 210, 3.6 | 0.350, 334, 5.7 | 0.358, 221, 3.8 | settles within 7 mV |
| Bias | Mirror current (uA), start-up (ns) | 6.5, 19.8 | 17.3, 9.6 | 16.2, 14.3 | 6.8, 7.1 | starts |
| Window comparator | Threshold errors at 25, 75, 30 and 70% (mV) | −0.8, +1.4, −0.8, +1.3 | −2.0, −0.7, −2.0, −0.7 | −2.0, +0.4, −2.0, +0.4 | −1.0, +1.2, −1.0, +1.3 | inside 35 |
| TDC and counter | Arrivals with an error | 0 of 56 | 0 of 52 at 2.0 and 7.4 GHz | | | 0 |
| Loop model | Bandwidth least, greatest (MHz), peaking (dB) | 3.58, 14.72, 2.22 | 5.17, 14.72, 1.66 | 5.89, 15.07, 1.50 | 4.46, 12.77, 1.86 | at least 4, at most 20, at most 2 |
| | Lock from reset, worst ratio (us) | 3.57 | 3.50 | 3.38 | 3.40 | at most 4 |
| | Drift step left over (%) | 0.058 | 0.028 | 0.033 | 0.040 | at most 0.05 |

The gain code now follows the trip span, which reads Kvco over a fixed share of VDD whatever the bias and C, and picks code 0 at every corner and crossing (Loop model). The ff crossing at 125 °C and 0.665 V and both passive crossings then meet their bandwidth, peaking and lock rows. At ss and −40 °C the ring's local Kvco falls from 634 MHz/V at mid-rail to 293 at 25% of supply, so the gain product spreads 2.7 to 1 over the ratios and the window, and code 0 leaves 3.58 MHz and 2.22 dB, while code 1 would give 20.9 MHz (failure note "Gain code missed the loop rows at the crossings"). The drift step leaves 0.058% at ss and −40 °C, where the local Kvco changes by 3.5% over the 2 mV between the trial steps' start and the step's, and 0.028% at ff, 125 °C and 0.665 V (Drift step). These misses stand in `signoff/pending`. At ss and −40 °C the ring covers the range with overlap to spare, and its local Kvco spans 537.4 to 797.2 MHz/V, 1.483 to 1 against the project row's 1.4, where the ring without junction areas gave 1.83 (`signoff sim signoff/pll.toml ring --corner ss --at temp=-40` on this build's cells, schematic). Three changes of the tune aimed at the cold bottom of the window gave 1.507, 1.604 and 1.401 there, and the last broke tt, ss and ff (failure note "Tune changes for the cold ring's local Kvco"). The TDC decodes every arrival at both temperature crossings.

## Mismatch

Mismatch is a seeded `delvtrand` on every FinFET (`pll/mismatch.py`), one draw a device, at tt over fixed seeds. A subcircuit placed more than once is written again for each placement with draws of its own, so the counter's seven flops carry seven independent offsets. The comparator's and the charge bench's cells place no subcircuit twice, so their draws are as before. The window comparator's bench draws 15 mV one sigma for a one-fin device, falling with the square root of the fins, as area scaling has it (sign-off bench `comparator_mismatch`, seeds 0 to 7, and seeds 8 to 15 as a check not used for sizing), and also the whole 15 mV on every device. The charge bench (sign-off bench `charge_mismatch`, seeds 1 to 5 at code 2) and the `finder_mismatch` sign-off bench give every device the whole 15 mV whatever its size, which overstates the offset of wide devices. The finder's bench runs seeds 0 to 4 at ratios 14 to 18 in turn, three seeds at once, each a whole finder run at 100 steps a cycle of its own band-0 ring. On the ring with junction areas and the buffered snapshot pulse, in the clean-clone CI run (schematic), seeds 0 to 4 read band errors of +0.103, +0.371, +0.576, +0.117 and +0.200%, every band written on the 12th edge, in 8.4 to 11.8 CPU minutes a seed. With the former pulse, seeds 1 and 3 held band 127 to the end of their runs, because the pulse peaked at 0.52 to 0.63 V and left some snapshot latches unwritten (failure note "Counter snapshot pulse too weak to write its latches under mismatch"). Before junction areas, seeds 0 to 4 read −0.715, +0.439, +0.159, +0.326 and +0.387%.

The comparator bench finds each threshold on a ramp of 4 mV a clock decision about its centre, the ideal tap for the nominal run and the nominal run's threshold for each seed, so a move is resolved to about 4 mV. The comparator's input lags the ramp's source by about 25 mV, so the source runs from 45 mV below the centre to 70 mV above it, and the input reaches at least 44 mV either side. A threshold within two decisions of the start of a ramp, or one that the input never reaches, fails the bench. Each seed is drawn twice, once by the area rule and once with the whole 15 mV on every device, whose ramps run at 6 mV a decision from 120 mV below each centre to 160 mV above. A second pass of every run reads the trip span of the fine-gain measure, the upper comparator's 70% threshold with `rearm` less its 30% threshold with `trip_low`, on ramps of 1.5 mV a decision, each led in from just below its start so that the input does not lag a jump. The seeds' 30% ramps are centred on the nominal 30% trip moved as far as the seed's own 70% threshold moved. The runs go two at a time after the nominal run. Over seeds 0 to 7 by the area rule the largest move is 21.8 mV (seed 4, 75%), and with 15 mV on every device 78.8 mV (seed 4, 75%), more than twice the 35 mV hysteresis. The trip span is 299.6 mV in the nominal run against 280 mV of ladder (+7.0%), because the 30% trip reads 15.2 mV low. With 15 mV on every device the span moves by at most 10.4 mV, 3.46% of the nominal span (seed 6), and by the area rule by 4.5 mV, 1.50% (seed 6), so the one comparator cancels most of its own offset, which moved single thresholds by up to 78.8 mV. These figures come from a `benches/block.py` run of the bench at tt with one run at a time (schematic). Seeds 8 to 15 gave 26.0 mV (seed 13, 75%) before the trip select, and have not run since.

| Block | Figure | Worst over the seeds | Rule | Met |
|---|---|---|---|---|
| Window comparator | Largest threshold move from its own nominal (mV), seeds 0 to 7 | 21.8 (seed 4, 75%) | inside the 35 mV hysteresis (project row `comparator_offset`) | yes |
| | The same, seeds 8 to 15, before the trip select (mV) | 26.0 (seed 13, 75%), 24.0 on the former ramps | inside 35 mV | yes |
| | The same with 15 mV on every device, seeds 0 to 7 (mV) | 78.8 (seed 4, 75%) | printed, not a row | over 35 |
| | Trip span error from its nominal, 15 mV on every device (mV, % of the span) | −10.4, 3.46% (seed 6) | taken by the model bench into the trip-point measure | |
| | The same by the area rule (mV, %) | −4.5, 1.50% (seed 6) | | |
| Sampler and pump, code 2, seeds 1 to 5 | Move of Q' from its nominal (%) | 20.6 (seed 4) | at most 15 (project row `charge_mismatch`) | no |
| | Pump alone linear to (fC) | 1.44 | 1.4 | yes |
| Frequency finder, seeds 0 to 4 at M = 14 to 18 | Band error (%) | +0.576 (seed 2, M = 16) | within ±1.5 (`finder_mismatch`) | yes |

The comparator's input pairs now have 16 fins, the latch pairs on their drains 8 and the rail-side latch pairs 4, since the input and drain-side pairs move the threshold by 0.8 to 1.0 times their own offset and the rail-side pair by a quarter to a third. Inputs of 32 fins moved the nominal thresholds by 22 to 40 mV through their kick onto the ladder, and were dropped. The resize raises the comparator's kick 15 to 30 times, to under 0.04 fC, and its threshold runs now need a 1 ps step at ff. Nominal threshold errors stay within 2.2 mV at tt, ss and ff (comparator block bench, schematic). The pump's mirrors are three stacked slvt devices a side (Sampler and pump), and Q' still moves by more than the 15% that the plan allows (`signoff/pending`).

While `trip_low` is high, the upper comparator reads the 30% tap through a 2-fin switch onto its reference gate, so one comparator and its offset serve both trip points of the fine-gain measure. Its 20 fF reference capacitor stays on the gate, where it takes the same kick as the sense node. With the capacitor behind the switch the reference settled within a cycle, but the 75% threshold moved by more than 80 mV (failure note "Window comparator trip select slow to settle"). The gate therefore moves 280 mV through the ladder's 84 kΩ, and one reference cycle after `trip_low` changes it is still 23 to 93 mV from its final value, which it approaches within a few millivolts only after two cycles at ff, three at tt and five at ss, and at ss and −40 °C. The charge also moves the lower comparator's reference by 32 to 67 mV for a cycle. The logic must not act on either output for five cycles after it changes `trip_low`. The 30% trip through the upper comparator reads 7.3 to 18.6 mV low at the corners and at ss and −40 °C, because the lower comparator's kick on the shared sense node is not matched on the upper comparator's reference there (failure note "Window comparator 30% trip read low through the upper comparator"). Figures from the comparator block bench `benches/support_comp.sp` at each corner follow (schematic). At ff, 125 °C and 0.665 V the bench's trip state failed its own check, because the top of its 25% ramp already reaches the low 30% trip, so that crossing has no trusted trip figure. The window thresholds there were −2.0, −0.7, −2.0 and −0.7 mV, and the reference settled as at ff.

| Figure | tt | ss | ff | ss, −40 °C |
|---|---|---|---|---|
| Threshold errors at 25, 75, 30 and 70% (mV) | −1.9, +1.2, −1.9, +1.2 | −1.7, +1.4, −1.7, +2.3 | −1.3, −0.7, −1.2, −0.6 | −0.8, +1.4, −0.8, +1.3 |
| 30% trip through the upper comparator (mV) | −12.5 | −7.4 | −18.6 | −7.3 |
| Reference error 1, 2 and 3 cycles after `trip_low` rises (mV) | +52.9, +16.0, +4.8 | +68.2, +28.6, +11.9 | +33.1, +5.8, +1.0 | +71.3, +29.6, +12.3 |
| The same after `trip_low` falls (mV) | −51.4, −9.1, −1.7 | −80.4, −23.1, −7.0 | −23.4, −2.0, −0.2 | −93.2, −25.9, −7.4 |
| Lower comparator's reference 1 cycle after the rise (mV) | +50.8 | +65.6 | +31.7 | +66.5 |
| Kick onto `vctrl`, rise and fall (fC), power (µW) | −0.014, +0.014, 1.35 | −0.031, +0.029, 1.10 | +0.005, −0.005, 1.82 | −0.004, +0.004, 1.02 |

## Wire loads

The ring bench was run again with `cwire` at 0.3 fF, twice the estimate, at every corner (`benches/block.py ring_wire C --param cwire=0.3e-15` with the ring bench, schematic). The 0.15 fF figures at ss and ff are those of the Oscillator section, and at tt those of the clean-clone CI run. The model, loop and finder have not run at 0.3 fF on the ring with junction areas, and stand in `signoff/pending`.

| Figure | Limit | tt at 0.15, 0.3 fF | ss at 0.15, 0.3 fF | ff at 0.15, 0.3 fF |
|---|---|---|---|---|
| Lowest frequency (GHz) | at most 3.5 | 1.927, 1.923 | 1.183, 1.181 | 3.130, 3.124 |
| Highest frequency (GHz) | at least 4.5 | 6.650, 6.419 | 4.687, 4.511 | 9.086, 8.807 |
| Band overlap (steps) | at least 0.333 | 1.76, 1.10 | 1.12, 0.73 | 2.46, 1.48 |
| Carry steps over the mean step, least and greatest | | 0.95, 1.24, 0.91 and 2.40 | 0.94 and 1.26, 0.90 and 2.28 | 0.96 and 1.37, 0.92 and 2.68 |
| Period bow (%) | | 0.96, 1.86 | 1.21, 2.16 | 0.83, 1.63 |
| Local Kvco ratio | at most 1.4 | 1.311, 1.314 | 1.389, 1.348 | 1.562, 1.560 |

Twice the wire load keeps every ring row as it was, but leaves only 11 MHz above 4.5 GHz at ss. The band capacitors are sized for the switch node's 0.15 fF, so at 0.3 fF an off unit leaves more of its capacitor on the node and the small units weigh more than their share: the greatest carry grows to 2.3 to 2.7 times the mean step, which the fine span still covers with 0.73 steps of overlap or more.

## Planted faults

Each fault is a patch that the sign-off command applies to a copy, and each must make its row fail at every corner it names. In the clean-clone CI run of this build the three faults took 412 s after the benches, and each was caught (schematic; `peaking` from the model).

| Fault | Patch | Row that catches it | Figure under the fault |
|---|---|---|---|
| `lock_first_check` | the lock check forgets the first passing check's code | `logic_bench` | 2 failed cases |
| `filter_c2` | the loop filter's C2 at 2.4 pF | `peaking` | 6.86 to 7.20 dB at tt, ss and ff |
| `counter_state_wire` | one flop of the counter's register fed with its neighbour's true output | `tdc_code_errors` | 19 to 20 arrivals wrong at tt, ss and ff |

## Run time

Figures from the clean-clone CI run of this build (`.ci/run` in a fresh clone with an empty `HOME`, 8 cores), made with no helper or other simulation on the machine. `signoff run -j 32` starts the first 32 bench commands at once and the rest as those end, and each ngspice run waits for one of the machine's eight slots in the order of its bench's `PLL_PRIORITY`, so a bench's wall time, counted from its command's start, includes its wait for slots.

| Bench | Priority | CPU a run (min) | Runs | Wall a run (min) | Time-out (min) |
|---|---|---|---|---|---|
| `loop` | 100 | 51.4 to 55.5 | 3 | 47.8 to 50.1 | 110 |
| `drift` | 100 | 99.7, both directions | 1 (tt) | 52.5 | 85 |
| `ring` | 120 | 15.7 to 21.5 | 3 | 42.5 to 46.7 | 110 |
| `finder_mismatch` | 120 | 50.2 (five seeds) | 1 (tt) | 46.8 | 110 |
| `comparator_mismatch` | 120 | not printed by the bench | 1 (tt) | 58.7 | 110 |
| `charge_mismatch` | 120 | 11.9 | 1 (tt) | 11.0 | 110 |
| `finder` | 150 | 6.5 to 12.6 | 15 | 59.2 to 77.6 | 110 |
| `model` | 200 | 7.1 to 10.0 | 7 | 33.0 to 79.5 | 110 |
| `tdc` | 200 | 4.6 to 5.3 | 3 | 4.4 to 72.8 | 110 |
| `band_drive` | 200 | not printed by the bench | 3 | 68.2 to 71.9 | 110 |
| `logic` | 200 | not printed by the bench | 1 | 1.6 | 30 |

Walls are counted from each bench command's start to the end of its log. The benches took 80.1 minutes and about 600 CPU minutes over the benches that print their CPU, and the planted faults 7.4 minutes. The whole `.ci/run` took 88.2 minutes (5292 s) and ended SIGNOFF OPEN, over the plan's 80-minute bound by 8.2 minutes and over the specification's 30-minute aim (`signoff/pending`, ci-time). The build before took 86.6 minutes on the same kind of machine. The drift bench now runs 30 cycles after the write in each direction at the 250 MHz reference, where it ran ten at 186 to 195 MHz, and takes 99.7 CPU minutes against 57.5, which accounts for about 5 minutes of the 80-minute benches on eight cores. The model bench's runs at tt, ss and ff ended last, after 79.5 minutes of wall for 7.4 to 10.0 CPU minutes, because their priority puts them behind every finder run, so the run's length follows the sum of the benches' CPU rather than any one chain. The transistor runs took 56.4, 54.1 and 54.7 CPU seconds a reference cycle at tt, ss and ff against 59.9, 58.6 and 64.6 in the run before. A later clean-clone run of the same circuits and benches, after a change to the documents only, took 111.2 minutes (benches 100.4, faults 10.2) with 69.9 to 70.7 CPU seconds a transistor cycle and 9.3 to 19.9 CPU minutes a finder run, so the machine ran about 25% slower and the bound was missed by 31.2 minutes (failure note "Clean-clone CI run at 111.2 minutes with unchanged circuits and benches").

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `pll_core`, which wires them |
| `logic/` | `pll_ctrl` and its parts in SystemVerilog, one module a file, with the generator of the counter's lookup table |
| `model/` | The edge-by-edge loop model, its plant and fit, and the linear analysis of the loop |
| `benches/` | Bench scripts and decks |
| `pll/` | Measurement code shared by the benches |
| `signoff/` | The sign-off configuration, its locked limits, the pending list and the planted faults |
| `tests/` | Unit tests, the cocotb logic bench and the reset test under `logic/`; `cases/` holds inputs written here, the fitted plants among them |
| `doc/` | Design review, block benches, failure notes and plots |
