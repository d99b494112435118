# Trim search flow

The tester-side trim search (rtl/antq_trim_search.sv and its divider, multiplier and log2 units,
every file in rtl/) runs on the tester's 50 MHz clock. We harden it with the stock OpenROAD flow
(ORFS) of the ihp-sg13g2 platform to show that it routes clean and meets timing at the kit's slow
and fast corners. flow/config.mk is the ORFS design configuration. It points at ORFS in
`$FLOW_HOME` and at the platform there, and the repository holds no copy of either.

## Running

    make flow

This runs the bench `python3 -m flow.bench`. It starts flow/run.sh, which runs ORFS on 2 cores from
empty folders in build/flow (logs, reports, results and objects, with the whole output in
build/flow/make.log). It then times the routed block at each corner alone with flow/timing.tcl and
prints its figures as `name = value`. `python3 -m flow.bench --reuse` reads the last run again
without running the flow. In sign-off the same command is the bench `trim_flow` of
signoff/antq.toml, which runs once for all corners:

    signoff sim signoff/antq.toml trim_flow --corner tt -j 2

The flow ends with ORFS's final report. Its `make lvs` fails as installed and is not run.

## Constraints

flow/antq_trim_search.sdc is read by the flow and again by the timing of each corner.

| item | value |
|---|---|
| clock | clk, 20 ns (50 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| inputs | 5 ns at most and 1 ns at least after the edge, driven by sg13g2_buf_4 |
| outputs | 5 ns before the edge for setup, 0 ns for hold, 10 fF load |
| rst_n | asynchronous at the registers, released like any other input, so recovery and removal are timed |
| derate | 0.95 early and 1.05 late on every cell and net |

The 5 ns on each side (a quarter of the period) stand for the tester's pin electronics and cables.

## Flow settings

| ORFS variable | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_AREA | 1 | the period leaves ample slack, and fewer cells route faster |
| CORNERS | slow fast | repair at both corners (sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C) |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | room for pin access, so the detailed router needs fewer passes |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

Port delays count from the clock at the port, so the flow needs no timing repair of its own after
the clock tree (POST_CTS_TCL).

## Figures

| figure | source |
|---|---|
| violations | the detailed router's last DRC count (checked against its DRC report), the nets of the last antenna check, and the slew, fanout, capacitance, setup and hold violation counts of the final report |
| setup_slack_slow_ns, hold_slack_slow_ns | worst slack of 6_final.odb with 6_final.spef and the slow Liberty alone, recovery and removal included |
| setup_slack_fast_ns, hold_slack_fast_ns | the same with the fast Liberty |
| area_um2 | standard-cell area, fill cells left out |
| cells | standard-cell instances, fill cells left out |

A report that is missing, or a line that cannot be read, fails the bench. The parsing is tested in
flow/tests on the made-up excerpts in tests/cases/flow_made_up.

## Results

The figures below come from `signoff sim signoff/antq.toml trim_flow --corner tt -j 2` at commit
9f1a8d6 (2026-12-23, on 2 cores). The flow took 255 s of wall time and 444 s of CPU, and the
whole bench with both timing runs 262 s and 451 s. Detailed routing took 169 s of it, and its
1,695 violations after the first pass were down to 0 after the sixth.

| figure | value | limit |
|---|---|---|
| violations | 0 | at most 0 |
| setup_slack_slow_ns | 11.51 | at least 0 |
| setup_slack_fast_ns | 13.46 | at least 0 |
| hold_slack_slow_ns | 0.371 | at least 0 |
| hold_slack_fast_ns | 0.123 | at least 0 |
| area_um2 | 112,466 | |
| cells | 7,870 | |

Yosys mapped 7,408 cells. The routed block holds 890 flip-flops (sg13g2_dfrbpq_1) and 371 clock
buffers and inverters, in a core of 253,622 um2 at 40 % utilization.
