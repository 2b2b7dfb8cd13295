# Sub-sampling ring PLL for the network-on-chip clock

This IP clocks the network-on-chip fabric of the switch die at 3.5 to 4.5 GHz, in 250 MHz steps, from a 250 MHz reference at ratios 14 to 18. The phase detector samples the ring oscillator directly with the reference, so the main loop has no divider, and its charge pump is a transconductor driven by the sampled voltage. A frequency finder built on a cyclic TDC (the ring's eight phases latched at a reference edge, and a ring-clocked counter) sets the band, a frequency-locked loop trims the fine control and measures the fine gain, and only then is the sampler released. The control logic `pll_ctrl` runs that sequence, detects lock and loss of lock, and follows temperature drift by stepping the band with a compensating charge. The design is a schematic on the ASAP7 predictive FinFET kit at 0.7 V ±5%, −40 to 125 °C, and every local net carries an estimated wire load.

```
ref_in ─► refbuf ─► pulsegen ──track──► sampler ◄── tap_p/n ◄──────────────┐
                       │ (ref_clk)         │ hold_p/n                        │
                       │ pump_en ─────────►gm_pump ◄─ steer, gain, preset ─┐ │
                       │                   │ vctrl, zero                   │ │
                       │      window_comp ◄┴► loop_filter                  │ │
                       │          │ above, below                           │ │
                       ▼          ▼                                        │ │
                   pll_ctrl (SystemVerilog, APB) ── band[6:0], enables ────┘ │
                       ▲                                                     │
          tdc_flops + tspc_counter ◄── taps ◄── ring (8 phases) ─────────────┘
                                         └──► outbuf ─► 100 fF clock spine
          bias (beta multiplier) ─► gm_pump
```

## Results

Each row of the specification with its limit and the worst figure over tt, ss and ff. The schematic figures come from `signoff sim signoff/pll.toml BENCH --corner X` runs of this build and the model figures from the model fitted at each corner by the `model` bench. Rows not met or not built yet, with their reasons, are in `signoff/pending`.

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | Builds the Python environment and runs the transistor loop at the typical corner, locking from a 30 ps phase error, and copies its lock-transient plot to `doc/plots/` |
| `make test` | Builds the Python environment, runs the project's own tests, then `signoff run signoff/pll.toml` whole, and prints `signoff/pending` |

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Yosys, Python 3 with `venv`, and the sign-off command `signoff`. Python packages, cocotb and its APB driver among them, come from `requirements.txt`. The sign-off command is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

Other targets run one bench at one corner (`make ring`, `make model`, `make loop CORNER=ss`), the logic bench (`make logic`), the synthesis check of `pll_ctrl` (`make synth`), the block benches (`make bench-sspd`, `make bench-support`, `make bench-tdc`), and `make plant-cases`, which fits the loop model at tt, ss and ff from block runs and writes the plants that the logic bench uses to `tests/cases/`.

## Start-up and registers

After the synchronised release of reset, `pll_ctrl` measures the ring's period ratio at bands 0 and 127 over three reference periods each, computes the band by one pipelined division and writes it by cycle 12. A coarse FLL of four-period counts then steers the fine control to within about 0.3%. The fine gain is measured with a test charge of 20 reference cycles of steering near 30% and near 70% of supply, and the pump gain code is chosen from the geometric mean of the two chords. A fine FLL of 32-period counts brings the error within 0.05%, the sampler is released, and the TDC and counter are gated off. A lock check wakes them every 256 cycles. Eight passes in a row assert `locked`, and two failures deassert it and restart the fine FLL. In lock, four comparator checks with the fine control outside 25 to 75% of supply step the band one code toward the centre, and the compensating charge of `step_size`/32 test charges is written on the same reference edge.

A computed band within three codes outside 0 to 127 is clamped. `cal_fail` is raised for a code further out, for a ring that is not slower at band 127 than at band 0, or when a band step at a window limit would leave 0 to 127.

The register block is an APB3 slave with no wait states. Addresses are byte addresses of 32-bit registers.

| Address | Register | Access | Fields (reset value) |
|---|---|---|---|
| 0x00 | CONTROL | RW | [0] restart, self-clearing; [1] band_override (0); [2] gain_override (0); [3] track_enable (1) |
| 0x04 | RATIO | RW | [4:0] ratio M (the `ratio_strap` pins until written) |
| 0x08 | OVERRIDE | RW | [6:0] band used with band_override (0); [9:8] gain code used with gain_override (0) |
| 0x0C | STATUS | RO | [0] locked; [1] cal_fail; [2] tracking; [7:4] sequencer state |
| 0x10 | KVCO | RO | [15:0] chord near 30% of supply; [31:16] chord near 70%, each in eighths of a 32-period count per test charge |
| 0x14 | BAND | RO | [6:0] band in use |
| 0x18 | GAIN | RO | [1:0] pump gain code in use |
| 0x1C | LOSS_COUNT | RO | [15:0] loss-of-lock events since reset, saturating |
| 0x20 | TEST_CHARGE | RW | [7:0] test charge in reference cycles of steering (20) |
| 0x24 | GAIN_LIMITS | RW | [9:0] t1 (166), [19:10] t2 (225), [29:20] t3 (307): gain-code thresholds in 1/64 of the chord measure |

An access to any other address, or one not aligned to 4 bytes, returns `pslverr`. The sequencer states in STATUS are 0 R0, 1 R127, 2 divide, 3 coarse FLL count, 4 coarse FLL steer, 5 fine gain, 6 fine FLL count, 7 fine FLL steer, 8 preset, 9 lock, 10 failed and 11 restart.

The gain-code thresholds come from `model.fit.design_limits` over the plants fitted at tt, ss and ff. The chord measures of all three corners fall inside code 2, which puts the gain product Q'·Kvco/f0 within 0.74 to 1.27 of the design centre over ratios 14 to 18 and the tracking window at tt (`model` bench).

BENCH_SECTIONS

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
