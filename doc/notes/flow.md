# Controller flow

The controller's layout comes from the kit's stock OpenROAD flow, driven by `bench/flow.py` with the
inputs in `flow/`. The design and its figures are in the controller note (section Layout). This
note keeps what we met on the way.

## Failures and traps

- The flow's `make lvs` stops in its CDL step with `can't read "::env(CDL_FILE)": no such
  variable`, because the asap7 platform names no CDL netlist of its cells. We do not use it, and
  the layout has no LVS (tried on the folder build/flow_try1, 4 CPU s).
- The kit's fast SIMPLE library is a later release (250407) than the slow one (211120). It carries
  a third, non-unate arc on XOR2, XNOR2 and HA cells, and OpenSTA warns (STA-1111) for each such
  arc that the slow library lacks it. We checked with `report_dcalc` on an XOR2x2 of the routed
  design that the slow corner is timed on the slow library's two conditional arcs (0.63 V,
  100 C), so the warning does not make slow-corner setup optimistic.
- `signoff run --only` takes whole groups (spec, faults and so on), so it cannot run the flow's
  three rows or its one fault alone. `signoff sim signoff/dalrail.toml flow` runs the bench alone
  and judges its rows, and the fault was checked by applying the patch to a copy of the tree.

## Cost of the flow

Detailed routing takes about two thirds of the flow's CPU time, and most of it goes into its first
two passes over the whole design, about 200 CPU s each whatever the core size. A denser floorplan
leaves more violations for the later passes. At 45% utilisation the router needed a slow
"stubborn tiles" pass for its last 3 violations, and at 25% it did not. The ABC area script gave
more cells than the default one, so it is not used.

These runs were made on the flow inputs before their first commit, on top of commit 2e65ed0,
beside other work on the machine (load average 3 to 8). The first three ran
`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/FOLDER` and the last
`signoff sim signoff/dalrail.toml flow --out build/flow_sim`. CPU is user plus system of the
flow's stages from their logs.

| folder | utilisation, density | synthesis | threads | cells | violations after each pass | routing CPU s | flow CPU s | setup, hold slack (ps) |
|---|---|---|---|---|---|---|---|---|
| flow_try1 | 45%, 0.60 | default | 2 | 4348 | 855, 62, 24, 3, 3, 0 | 678 | 918 | 162.8, 17.2 |
| flow_try2 | 30%, 0.45 | ABC area | 2 | 4580 | 813, 34, 14, 0 | 500 | 682 | 123.3, 18.1 |
| flow_try3 | 25%, 0.40 | ABC area | 1 | 4597 | 690, 19, 7, 0 | 504 | 664 | 127.2, 18.6 |
| flow_sim | 35%, 0.50 | default | 2 | 4407 | 939, 73, 16, 0 | 546 | 744 | 166.7, 18.4 |

Cells here count the well taps, which the flow bench leaves out. The router's first pass took
195 CPU s on two threads (flow_try2) and 199 CPU s on one (flow_try3), so the bench runs one
thread (FLOW_CORES=1), as every other run of the sign-off does.
