# OpenROAD flow of the sequencer

sar_logic is placed and routed with the stock OpenROAD-flow-scripts flow under $FLOW_HOME, on ihp-sg13g2 with sg13g2_stdcell, at 24 MHz (41.667 ns). `make flow` runs flow/run.sh, which empties build/flow, runs the flow to the end on two threads, times the final layout once with each corner loaded, and prints three figures. `make flow-sim` synthesizes the RTL again in build/flow_sim with the same settings and runs the RTL testbench on the netlist, and `make flow-sim-final` does the same with the final netlist of the last flow run.

## Setup

The settings are in flow/config.mk:

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The RTL uses SystemVerilog types, casts and int arguments |
| CORNERS | slow fast | Repair looks at both corners, not just the typical one |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | 216.7 µm square die for about 12,600 µm² of cells |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 60 µm, 100 µm | The Liberty fanout limit of 8 also applies to the clock tree |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | The SDC is read again once the tree exists, then timing is repaired |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | Keeps some margin for sign-off's own extraction |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 at 0.48 µm across and 0.42 µm up, on the cells' own grid |
| FASTROUTE_TCL | flow/fastroute.tcl | Layer adjustment of 0.3 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | No decap cells in the fill |
| NUM_CORES | 2 | |

ORFS clears SDC_FILE before POST_CTS_TCL runs, so the SDC path is also passed as LIVTRI_SDC. ORFS does not rerun a stage when only the SDC or a setting has changed, which is why every `make flow` starts from an empty folder.

flow/constraint.sdc sets the clock with 0.2 ns setup and 0.05 ns hold uncertainty, and 5 % derates (0.95 early, 1.05 late) on every cell and net. Inputs are driven by sg13g2_buf_4 and outputs see 10 fF. The comparator decisions and every output get a budget of a fifth of the period (8.33 ns max, 0 min), counted from the mean clock arrival at the registers through the sign-off helper `at_mean_arrival`. Before the tree this is just the clock. rst_n and pd clear every register at once and are released through the two-stage synchronizer, so they have a 10 ns max delay with `-ignore_clock_latency` and no hold check.

## Figures

flow/sta.tcl reads 6_final.odb, the flow's 6_final.spef and one corner's Liberty, sources the SDC after the tree is marked as built, and reports the worst max and min slack. livtri/flow.py takes the worst of the two corners and counts the entries in the detailed router's final DRC report (5_route_drc.rpt). That count must agree with the router's last `Number of violations` line. When a log or report is missing, names the wrong corner, lacks a slack line or has an unknown line, the script prints the reason and exits with 1. An unconstrained design, where slack is INF, also fails.

In the flow run of commit 8ceb1e3, started by `signoff sim signoff/livtri.toml flow`:

| Figure | slow | fast | Reported |
|---|---|---|---|
| setup_slack_ns | 7.074 | 8.752 | 7.074 |
| hold_slack_ns | 0.341 | 0.110 | 0.110 |
| route_violations | | | 0 |

The three rows of the specification on these figures are met. An earlier `make flow` on commit 3c5b42c, with the same flow files, gave the same figures. The worst setup path is the 10 ns bound from rst_n to the clear pins. The worst clocked setup path, from c_mid through the count-of-ones logic to dn, has 26.0 ns of slack at slow. The worst hold path runs from a dout register to its output port at fast. The flow's own final report gave 7.059 ns and 0.095 ns with both corners in one session, so the two agree within 16 ps. The layout has 950 cells (73 registers, 17 clock buffers, 151 repair buffers) on 12,583 µm².

The child processes of flow/run.sh used 203.2 s user and 18.3 s system time in that run, or 3.7 CPU minutes (build/flow/cpu.txt). Detailed routing took 131 s of this and global routing 28 s. The earlier run, measured with /usr/bin/time around `make -s flow`, took 250.7 s user and 21.0 s system (4.5 CPU minutes) over 202 s of wall time on two threads.

`make flow-sim` synthesizes the RTL again and runs the RTL testbench on that netlist (1_2_yosys.v, 881 cells) with the kit's Verilog models and no timing. It gave 3746 conversions with failures = 0 and unknown_outputs = 0, which covers the count-of-ones table, the saturation and both full-scale sweeps. That netlist is byte for byte the same as the one in the flow run. `make flow-sim-final` runs the same testbench on the last flow run's final netlist (6_final.v, with the clock tree and repair buffers), and on the run of commit 8ceb1e3 it also gave failures = 0 and unknown_outputs = 0. Both go through flow/gatesim.sh, which exits with 1 unless both counts are zero. As a check of the testbench itself, one sg13g2_nand2_1 of the synthesized netlist was replaced by hand with sg13g2_nor2_1, and the run then gave 3634 failures.

LVS was not run, because the flow's `make lvs` fails as installed.

## Failures met

- Icarus refused the RTL testbench on the netlist because `sar_logic #(.BITS(BITS))` names a parameter that the netlist lacks. flow-sim renames the netlist's module to sar_logic_gates, and rtl/tb/sar_logic_gates.sv stands in as sar_logic with the two parameters and stops unless they have their default values.
- With the cell models' specify blocks deleted (to silence Icarus's "ifnone with an edge-sensitive path" messages), every output stayed unknown. The flip-flop models take their D, clock and reset from the delayed_* nets that only $setuphold drives. The models are now used as shipped, and Icarus's messages are only warnings.
- check_setup reported rst_n and pd without an input delay while they had only the max-delay bound. They now have a zero input delay from the clock, and their bound and hold exception are unchanged.
- In a bash pipeline `times` runs in a subshell and printed zero. The script now writes it straight to a file.
