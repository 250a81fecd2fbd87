# Flow bench cases

Hand-written inputs for the report parsers in `benches/flow.py`. `drc_*.rpt` follow the detailed
router's DRC report, `route_*.log` the antenna lines of the route log, `unrouted_*.rpt` the report
that `flow/unrouted.tcl` writes, and `timing_*.log` and `power_*.log` what `flow/timing.tcl`
prints through OpenSTA. The DRC shorts and the power table were taken from a run of the flow
before the pins were kept off the east and west edges.
