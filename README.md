# Sub-sampling ring PLL for the network-on-chip clock

This IP clocks the network-on-chip fabric of the switch die at 3.5 to 4.5 GHz, in 250 MHz steps, from a 250 MHz reference at ratios 14 to 18. The phase detector samples the ring oscillator directly with the reference, so the main loop has no divider, and its charge pump is a transconductor driven by the sampled voltage. A frequency finder built on a cyclic TDC (the ring's eight phases latched at a reference edge, and a ring-clocked counter) sets the band before the sampler is released. The design is a schematic on the ASAP7 predictive FinFET kit at 0.7 V ±5%, −40 to 125 °C, and every local net carries an estimated wire load.

```
ref_in ─► refbuf ─► pulsegen ──track──► sampler ◄── tap_p/n ◄──────────┐
                       │ (ref_clk)         │ hold_p/n                    │
                       │ pump_en ─────────►gm_pump ◄ steer, gain, preset │
                       │                   │ vctrl, zero                 │
                       │      window_comp ◄┴► loop_filter                │
                       ▼                   ▼                             │
          tdc_flops + tspc_counter ◄── taps ◄── ring (8 phases) ─────────┘
                                         └──► outbuf ─► 100 fF clock spine
          bias (beta multiplier) ─► gm_pump
```

## Set-up and use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make loop` | Builds the Python environment and runs the transistor loop at the typical corner, locking from a 30 ps phase error, and copies its lock-transient plot to `doc/plots/` |
| `make test` | Builds the Python environment, runs the project's own tests, then `signoff run signoff/pll.toml` whole, and prints `signoff/pending` |

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Python 3 with `venv`, and the sign-off command `signoff`. The sign-off command is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

Other targets run one bench at one corner (`make ring`, `make loop CORNER=ss`) and the block benches (`make bench-sspd`, `make bench-support`, `make bench-tdc`).

## Results

Every figure below comes from the schematic (no block is drawn), from the sign-off run `signoff run signoff/pll.toml` of the CI job, and names its bench. The rows not met yet, and the parts not built yet, are listed in `signoff/pending`.

### Oscillator (`ring` bench)

All 128 band codes at 25% and 75% of supply, with the ring loaded by the taps, the sampler and the output buffer into 100 fF.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency in the fine range (GHz) | 2.671 | 1.997 | 3.383 | at most 3.5 |
| Highest frequency in the fine range (GHz) | 6.775 | 4.784 | 9.554 | at least 4.5 |
| Least overlap of adjacent bands (band steps) | 1.64 | 1.70 | 1.26 | at least 0.333 |
| Least fine span, 25 to 75% of supply (%) | 2.10 | 2.08 | 2.08 | |
| Largest band step (%) | 1.13 | 1.05 | 1.39 | |
| Fine gain at 4 GHz (MHz/V) | 275 | 317 | 238 | |
| Ring, taps and output buffer power at 4 GHz (mW) | 1.63 | 1.07 | 2.55 | |

The tuning curve at tt is in `doc/plots/ring_tuning_tt.png`.

### Closed loop (`loop` bench)

The whole core on transistors at ratio 16 (4 GHz), from the band and `vctrl` found at that corner, and a 30 ps phase error against the locked phase. The locked phase is the timing error at which the pump's charge in a cycle is zero, found beforehand in one-cycle runs with `vctrl` and `zero` held by sources. The settling run lasts 40 reference cycles, and the held figures are taken over its last 20. Spur and deterministic jitter come from a noiseless run before any trim.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band and `vctrl` (V) at 4 GHz | 57, 0.3335 | 17, 0.3573 | 97, 0.3680 |  |
| Locked phase, ring crossing after the sampling instant (ps) | -37.8 | -53.8 | -28.5 |  |
| Pump charge a cycle per ps of error (fC/ps) | 0.107 | 0.066 | 0.185 |  |
| Phase error at the first reference edge (ps) | 29.8 | 29.9 | 29.2 |  |
| Phase error at the end of the run (ps) | 2.37 | 1.71 | 0.13 | at most 5 |
| Largest phase error over the last 20 cycles (ps) | 2.95 | 1.71 | 0.13 | at most 5 |
| Cycles of the last 20 without 16 output edges | 0 | 0 | 0 | 0 |
| Reference spur from TIE (dBc) | -72.2 | -80.5 | -81.9 | at most −33 |
| Reference spur from the output spectrum (dBc) | -74.9 | -79.8 | -82.9 |  |
| Deterministic jitter, TIE peak to peak (ps) | 0.67 | 0.52 | 0.05 | at most 6 |
| Supply power (mW) | 1.68 | 1.14 | 2.58 | at most 20 at tt |
| CPU time a reference cycle, one core (s) | 107 | 113 | 125 |  |

The lock transient at tt is in `doc/plots/lock_transient_tt.png`. Random jitter is not estimated yet.

The CI job (`.ci/run` on a clean clone, 8 cores) took 79 minutes, most of it the three settling runs, which each take about 45 minutes of one core. That is over the 30-minute aim, and the plan's two-run arrangement stands in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `pll_core`, which wires them |
| `benches/` | Bench scripts and decks; `behavioural/` holds the behavioural oscillator |
| `pll/` | Measurement code shared by the benches |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `tests/` | Tests of the measurement code; `cases/` holds inputs written here |
| `doc/` | Design review, failure notes and plots |
