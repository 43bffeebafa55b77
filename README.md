# Saket

Saket is a Python library of IHP SG13G2 layout primitives and of the analog blocks built from them. Every layout is drawn by klayout.db scripts from Saket's own generators on sg13_lv_nmos and sg13_lv_pmos at 1.2 V. The first blocks are for a 402-405 MHz implant-band transmitter: a push-pull LC VCO and a fully differential OTA with common-mode feedback for the PLL loop filter.

## Set-up

On a fresh machine, from the root of a clone:

    make        # build every layout and netlist, then run signoff on each configuration
    make test   # the Python tests, then the same sign-off

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners |
| KLayout 0.30 and its Python module `klayout` | layouts, the guard-ring check, pictures |
| xschem | schematics and testbenches |
| ngspice | simulation |
| Magic and Netgen | extraction and LVS, called by `signoff` |
| the IHP SG13G2 PDK under `$PDK_ROOT` | layer map, rule values, models, symbols |
| Python 3.11 or later with numpy and pytest, and matplotlib for the plots of `characterise/` | generators, tests and studies |

`.ci/run` installs the Python packages and the few system packages that it needs, checks that the tools above are on the path, and calls `make test`.

A configuration is signed off only where the last line of `signoff run signoff/NAME.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet.

The VCO is signed off in CI on the extraction with wiring capacitance only. `signoff run signoff/vco.toml -D extraction=rc` adds wire resistance, took 27 minutes on four cores (42 on two before it gained its fourth corner) and is run outside CI; its misses stand in `signoff/pending` under `vco-rc` (doc/vco.rst, Wire resistance).

## Layout

| path | holds |
|---|---|
| `saket/tech.py` | layer numbers and rule values read from the kit at import |
| `saket/devices.py`, `saket/route.py` | MOS fingers (placed, routed and given ports in three steps), rppd segments, cap_cmim capacitors, taps, contacts, vias, straps and port labels |
| `saket/place.py`, `saket/channel.py` | cells placed in tiers about a vertical axis, and the Metal4 channel with Metal3 risers that joins them |
| `saket/models.py`, `saket/inductor.py` | rppd and cap_cmim model constants read from the kit, the off-chip inductor's impedance by hand |
| `saket/netlist.py`, `saket/sim.py`, `saket/bench.py` | SPICE netlist reading, ngspice runs outside sign-off, and the reading of bench output |
| `saket/primitives/` | guard ring, cross-coupled complementary pair, common-centroid differential pair, rppd bias resistor, current mirror, MOS varactor biased from its own divider, switched-capacitor bank |
| `saket/checks/guard.py` | the guard-ring layout check |
| `blocks/gallery.py` | the gallery cells, each primitive drawn alone with its ports |
| `blocks/vco.py`, `blocks/vco_bias.py` | the VCO block and its tail bias, laid out whole from the primitives |
| `blocks/ota.py`, `blocks/ota_sizes.py` | the OTA block and the device sizes that its layout and its schematic generator (`xschem/ota_sch.py`) share |
| `xschem/` | schematics and symbols of every signed-off cell |
| `benches/` | testbenches, their post scripts (`benches/post/`), the command benches that put their own decks round the extracted netlist (the VCO's tuning grid, `tuning.py`, and the OTA's common-mode loop probe, `cmfb.py`) and the board model (`board.spice`) |
| `characterise/` | studies run outside CI, which write tables and plots under `doc/` |
| `signoff/` | configurations, the locked limits and `pending`; `signoff/extraction/` the corners that each extraction variant of the VCO adds |
| `doc/` | the VCO's and the OTA's datasheets (`vco.rst`, `ota.rst`), user guide (`primitives.rst`), the inductor study (`inductor.rst`) and the design review |
| `tests/` | pytest; `tests/cases/` inputs written here (`tests/cases/gallery/` the gallery cells' snapshots, from `tests/gallery_snapshot.py`), `tests/faults/` deliberate test-bug patches for the sign-off's faults, `tests/misses` known failing cases |

See `doc/vco.rst` for the VCO, `doc/ota.rst` for the OTA, `doc/primitives.rst` for the generators and their gallery cells, and `doc/inductor.rst` for the tank inductor.
