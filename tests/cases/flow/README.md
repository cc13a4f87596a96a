# Recorded flow reports

These files were cut from one run of `bash flow/run.sh` from the project root, with OpenROAD 26Q2 and the ORFS flow in `/opt/orfs/flow`. That run printed a setup slack of 14.563 ns, a hold slack of 0.141 ns and no routing violations. We keep the reports in the exact form that OpenROAD and the flow wrote them, so that the reader is tested against the tools' own output and not only against text that the tests make up.

| File | Taken from | Known answer |
|---|---|---|
| `sta_slow.log` | `build/flow/sta/slow_1p08V_125C.log` | setup 14.563 ns, hold 0.403 ns |
| `sta_fast.log` | `build/flow/sta/fast_1p32V_m40C.log` | setup 15.281 ns, hold 0.141 ns |
| `sta_violated.log` | `flow/sta.tcl` at the slow corner, see below | setup -0.437 ns, hold -1.044 ns |
| `route_clean.rpt` | `build/flow/reports/ihp-sg13g2/ruflex_decoder/base/5_route_drc.rpt` | 0 violations |
| `route_clean.json` | `build/flow/logs/ihp-sg13g2/ruflex_decoder/base/5_2_route.json` | 0 violations |
| `route_iter1.rpt` | detailed routing stopped early, see below | 14 violations |
| `route_iter1.json` | metrics of that detailed routing | 14 violations |

The timing logs keep the OpenROAD banner line, the parasitic annotation summary and the two `report_worst_slack` lines. The path reports in between were cut. `route_clean.rpt` is unchanged, and it is empty because detailed routing writes no entry for a clean route.

`sta_violated.log` shows real negative slacks. It is `flow/sta.tcl` run on the same `6_final.odb` and `6_final.spef` at the slow corner, with a copy of `flow/ruflex_decoder.sdc` whose clock period is 5 ns and whose input `-min` delay is -1 ns.

`route_iter1.rpt` and `route_iter1.json` come from the run's `5_1_grt.odb`, routed again in a separate session:

    openroad -no_init -threads 4 -metrics route_iter1.json -exit drt.tcl

where `drt.tcl` holds:

    utl::set_metrics_stage "detailedroute__{}"
    read_db 5_1_grt.odb
    detailed_route -output_drc route_iter1.rpt -droute_end_iter 1 -verbose 1

The router stops after its second iteration with 14 violations, the same count that the flow's own route had at that point. Both JSON files keep only the `detailedroute__route__` keys other than the via counts, so the last kept key lost its comma.
