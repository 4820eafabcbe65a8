# Deglitch counter in the OpenROAD flow

The deglitch counter (rtl/bor_deglitch.sv, four flip-flops) is taken through the kit's stock OpenROAD-flow-scripts on IHP SG13G2 by flow/run_flow.sh, with flow/config.mk and flow/constraint.sdc. The flow works in build/flow, and flow/flow_figures.py reads the figures from the flow's own reports.

## Settings

| Setting | Value |
| --- | --- |
| Die | 110 um x 110 um |
| Core | 22 um to 88 um in x and y |
| Clock | PH1 on port clk, 1000 ns (1 MHz), 0.1 ns uncertainty |
| Input and output delay | 10 ns |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) |
| Derate | 0.95 early, 1.05 late at both corners |
| Hold margin in repair | 0.05 ns |
| Clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 |
| Threads | NUM_CORES 2 |

The die is far larger than four flip-flops need, because the stock power grid sets the size. Its ring needs about 17 um between core and die edge, and its TopMetal straps need a core about 60 um wide.

## Figures

The figures come from `/usr/bin/time -v signoff sim signoff/baftrip.toml flow` on commit d89fd48, which took 115 CPU s (94.9 s user and 20.1 s system). The same bench in a fresh clone with HOME empty gave the same figures in 102 CPU s.

| Figure | Value | Source |
| --- | --- | --- |
| flow.violations | 0 | last DRT-0199 count in 5_2_route.log, markers in 5_route_drc.rpt |
| flow.setup_slack_ns | 989.09 | worst slack max in 6_finish.rpt |
| flow.hold_slack_ns | 0.09 | worst path of report_checks -path_delay min in 6_finish.rpt |

The counter later took the clock watchdog's CLK_OK as a second asynchronous clear, which adds
one and2 cell in front of the four resets. In the CI run of 107d17b the flow gave the same three
figures (0 violations, 989.1 ns of setup slack and 0.09 ns of hold slack).

Both slacks are already the worst over the two corners, because the flow loads both. The finish report prints no worst hold line, so hold is read from the reported hold paths.

## Failures met

| Seen | Cause | Fix |
| --- | --- | --- |
| PDN-0351 at floorplan | 5 um core margin, the stock ring does not fit | 22 um margin |
| PDN-0185 at floorplan | 46 um and 56 um cores are too narrow for the TopMetal straps | 66 um core |
| signoff found no figures | signoff adds the bench name itself | print violations, setup_slack_ns and hold_slack_ns bare |
