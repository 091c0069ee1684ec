# Fagra

Fagra is an always-on nanoamp voltage reference IP for a primary-cell
power-management chip on IHP SG13G2. A subthreshold first stage on sg13_hv
devices regulates an output VO that supplies nothing but a two-transistor
second stage, so the supply gain of VREF is the product of the two stages'
supply gains (the nested supply). A capacitor kick starts the first stage and
switches off once its loop conducts. A locked test mode brings VO or VREF
through a follower, or ground alone, to a pad.

```
 VDD ──┬────────────────┬───────────────────────┬──────────────┐
       │                │                       │              │
   ┌───┴───┐   kick ┌───┴──────────┐  VO   ┌────┴─────┐        │
   │ kick  ├───────►│ stage 1      ├──────►│ stage 2  ├──► VREF│
   │ (cap) │◄───────┤ hv, FVF out  │       │ lv + hv  │    │   │
   └───────┘  VBP   └───┬──────────┘       └──────────┘    │   │
                        │ VBP              VO ──┐   ┌──────┘   │
                   ┌────┴─────┐  inp  ┌─────────┴───┴──┐       │
                   │ follower │◄──────┤ transmission-  │       │
                   │ (test)   ├──────►│ gate mux       ├──► PAD│
                   └──────────┘  out  └───────┬────────┘       │
                                              │ enables        │
 VDDL ─────► controller (TCK, TM, RST_N) ──► level shifters ───┘
```

The controller runs on the 1.2 V logic supply VDDL. In normal operation it is
locked, every gate of the mux is open and the follower draws no current.

## 1 Results

<!-- results: begin -->
The table is filled in from a whole signoff run by doc/results_table.py.
<!-- results: end -->

## 2 Set-up

Two commands do the set-up:

| Command | Does |
|---|---|
| `make` | Builds the controller and simulates the whole circuit at typical, then prints VREF, VO and the main supply current |
| `make test` | What CI runs: the controller's Icarus tests, the tests of the project's own measurements, and `signoff run signoff/fagra.toml`, whole |

The project needs these tools on the machine, as `.ci/run` checks:

| Tool | Use |
|---|---|
| ngspice 45 with its d_cosim library | every bench, and the controller co-simulated in the top bench |
| Icarus Verilog 13 | the controller image and its tests |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device models and the sg13g2_buf_1 standard cell |
| `signoff` | the project's sign-off command |

`signoff` is the project's sign-off. It runs every bench at the typical,
slow and fast corners and over the mismatch samples, and holds each figure to
the specification's locked limits in signoff/fagra.limits.toml, which is an
unchanged copy. Its last line gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints.

## 3 Repository

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit a file |
| benches/ | Plain ngspice decks, one a figure, and their measurement fragments in benches/lib/ |
| rtl/ | The controller, fagra_ctrl.sv |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design review, design notes and the stage-2 sizing note |
| tests/ | Controller tests, tests of the measurement fragments (inputs in tests/cases/) and planted faults |

## 4 Not built yet

The real-number model, the controller's self-checking bench and OpenROAD
flow, the drawn core and its extraction, and three of the four planted faults
are not built. Each stands in signoff/pending with the rows that wait on it.
