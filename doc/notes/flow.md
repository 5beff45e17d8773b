# Logic flow

flow/run.sh takes the control logic (rtl/*.sv, top vp_logic) through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 and then reads its own figures from the routed design. ORFS is used where it is installed ($FLOW_HOME), and the run folder is the script's argument (build/flow by default). The script empties the folder's logs, objects, reports, results and figures first, so every run starts from the RTL.

benches/flow.py is the command bench flow. It runs the script in $SIGNOFF_DIR (or build/flow), reads the figure files and prints them. It exits with 2 when a tool is missing, a step fails, or a figure file is missing, garbled or incomplete, so a figure is never taken as zero by default.

| File | Role |
|---|---|
| flow/run.sh | stock flow (`make` of $FLOW_HOME/Makefile, synthesis to final report and GDS), then three OpenROAD sessions for the figures |
| flow/config.mk | the design's ORFS settings |
| flow/vp_logic.sdc | clocks, ports, crossings and derates |
| flow/tracks.tcl, flow/fastroute.tcl | routing tracks and global-route layer adjustment |
| flow/post_cts.tcl | timing repair after the clock tree, with the constraints read again |
| flow/figures.tcl | routing checks and area, or one corner's slack, from 6_final.odb |
| tests/test_flow.py | the bench's report parsing on typed-in excerpts |

## Constraints

The logic runs on the reference clock, with two small parts on clocks of their own (Control logic and registers, Clock domains).

| Clock | Port | Period | Reason |
|---|---|---|---|
| clk | clk | 10 ns | reference, 100 MHz |
| fb | fb | 4 ns | the feedback domain must meet 250 MHz, because band 0 at the fast corner gives 246 MHz after N = 24 on the extracted ring during a band search |
| wide | wide | 10 ns | the PFD's wide flag clocks the catcher flop at most once a reference cycle |

The three clocks are asynchronous. Every crossing between them is bounded by `set_max_delay 4.0 -ignore_clock_latency` (one feedback period) and has its hold check removed by `set_false_path -hold`. We use a bound rather than `set_clock_groups -asynchronous`, because a clock group would drop the bound as well, and the count value (10 bits, fb to clk) and the reference Gray count (4 bits, clk to fb) need their bits to arrive within one cycle of the receiving clock. The bound also covers the recovery checks of the feedback domain's reset synchroniser and of the wide catcher, and the paths from ref_lost (fb) through the output gates to lock, ready, freeze and reg_rdata.

Port budgets count from the mean clock arrival at the registers, through `at_mean_arrival clk` of /opt/signoff/sdc.tcl. Before the tree this is the ideal clock, and post_cts.tcl reads the SDC again with `::clock_tree_built` set, before the flow repairs timing.

| Ports | Constraint |
|---|---|
| every input | driven by sg13g2_buf_4 |
| reg_write, reg_addr, reg_wdata | input delay 2.0 ns max, 0.1 ns min |
| rst_n, vlow, vhigh, dutyi, dutyq | input delay 2.0 ns max, 0.1 ns min, no hold check (each reaches only synchronisers) |
| every output | output delay 2.0 ns max, 0.0 ns min, 10 fF load |

Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. The SDC sets the 5 % derate (`set_timing_derate -early 0.95` and `-late 1.05`, on cells and nets, data and clock), so the flow repairs against the same derate that the figures use.

## Settings

Settings not listed keep the platform's values.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by the read_slang built into Yosys |
| ABC_CLOCK_PERIOD_IN_PS | 4000 | the shortest clock (fb) |
| CORNERS | slow fast | the stock flow repairs one corner unless both are listed, with SLOW_LIB_FILES and FAST_LIB_FILES from the platform |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | the flow's session holds both corners at once, where each figure is read with one corner alone |
| CORE_UTILIZATION, PLACE_DENSITY | 50 %, 0.72 | a core of 57,800 um2 routes clean, and a larger core (35 %) took as long to route |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1 | the router's pin access took about 45 s instead of 100 to 115 s, and it runs twice (global and detailed route) |
| MAKE_TRACKS | flow/tracks.tcl | the platform's tracks miss the cells' grid, so Metal1 to Metal5 take 0.48 um in x and 0.42 um in y (the site width and a ninth of the row). Pin access on the clock-tree database took 746 s with the platform's tracks and 115 s with these |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 instead of the platform's 0.05, which leaves the detailed router room beside the pins |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 60 um, 100 um | Liberty limits every net to a fanout of 8, clock nets too, and the root needs buffers along its length |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the port budgets follow the built tree, so the SDC is read again before repair_timing_helper and detailed_placement. SDC_FILE is unset by then, so config.mk passes the path as VP_LOGIC_SDC |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| NUM_CORES | 1 | one thread for every OpenROAD step |

No step draws a random number unless asked (the detailed router's OR_SEED stays unset), and with one thread the flow repeats exactly: three runs of the same settings in different folders gave the same figures to the last digit. Every limit is a count (the router's 64 iterations at most), and none is a time.

## Figures

flow/figures.tcl reads 6_final.odb, the routed design after fill cells, in three sessions:

- routing: `drt::check_drc` runs the detailed router's checker over the whole design into figures/drc.rpt and counts its markers (drc_violations), `check_antennas` counts the violating nets (antenna_violations), and the instances other than fill cells give the cell count, their area and the utilisation of the core.
- slow and fast: each loads only its own Liberty (sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C), extracts the routed nets with the flow's rules, scales R and C by 1.11 at slow and 0.89 at fast as max and min RC, reads the SDC with the tree built, sets the derate again, and writes the worst setup and hold slack. Setup includes recovery and the max-delay bounds, and hold includes removal.

The kit's Liberty corners lie at 1.08 V and 1.32 V, outside the project's 1.14 to 1.26 V, so the slack figures carry that margin. benches/flow.py checks that the DRC count equals the violations listed in drc.rpt, that each corner file names its corner, and that every slack lies within 1000 ns (OpenSTA reports 1e30 where nothing is constrained).

## Results

From `python3 benches/flow.py` (run folder build/flow, RTL as in commit 4b328d6), with other simulations on the machine's other cores:

| Figure | Value |
|---|---|
| drc_violations | 0 |
| antenna_violations | 0 |
| setup_slack_slow_ns | 0.2917 |
| hold_slack_slow_ns | 0.3121 |
| setup_slack_fast_ns | 1.3478 |
| hold_slack_fast_ns | 0.0973 |
| cells | 1944 |
| cell_area_um2 | 32,028 |
| core_area_um2 | 57,839 |
| utilisation_pct | 55.4 |
| cpu_s | 756 |
| wall_s | 764 |

`signoff sim` on a copy of signoff/volute.toml with the flow bench entry added printed the same six figures from its slow run, with cpu_s 643 and wall_s 714. Without `--corner` it starts a no_corners bench at tt, slow and fast side by side, so the other two runs were stopped to keep the flow on one core. A single run needs `--corner tt`.

After the missed-edge catcher was added to vp_refmon (a flop clocked by wide, with the wide-to-fb and fb-to-wide crossings added to the bounded pairs of flow/vp_logic.sdc), `signoff sim signoff/volute.toml flow --corner tt --out build/runs/flow_v7` gave 0 routing and 0 antenna violations, setup and hold slack +0.577 and +0.338 ns at slow and +1.446 and +0.110 ns at fast, 2000 cells and 54.6 % utilisation, in 280 s of CPU.

The bench is part of signoff/volute.toml and runs in CI. signoff starts a bench without corners once at each of the three corners of its rows, as it does the logic bench, so CI runs three identical flows. Each took 4 min 19 s of wall time and 250 s of CPU in `signoff sim signoff/volute.toml flow --corner tt --out build/runs/flow_tt` on the machine of the CI run of commit d75f793 (doc/notes/ci-time.md), with six simulations beside it, and printed the figures above. On the slower machine of the runs above it took 11 to 12.5 CPU minutes, which is why it stood outside CI for a time. `make flow` runs it once.

The worst setup path at both corners is the bound from ref_lost (fb) through the read multiplexer to reg_rdata[1], with 2.0 ns left after the output delay. Inside the domains the slow corner leaves 1.32 ns in fb (count_fb at 250 MHz) and 4.0 ns in clk (reg_addr through the read multiplexer to reg_rdata). The worst hold path at fast is the wide synchroniser's return to the catcher's clear flop (clk to clk). The flow added 22 hold buffers after the tree and found no setup or hold violation after global routing. The clock tree of clk has 259 sinks under 35 leaf buffers, two to three buffers deep, and that of fb has 48 sinks, two buffers deep.

Synthesis gives 1870 cells, and the routed design holds 1944 besides its fill cells. The detailed router reached zero violations after its fifth iteration (625, 93, 135, 5 and 0).

| Step | CPU |
|---|---|
| synthesis | 9 s |
| floorplan and placement | 34 s |
| clock tree and repair | 20 s |
| global route (pin access 46 s) | 65 s |
| detailed route (pin access 44 s, five iterations) | 529 s |
| fill, final report, GDS | 26 s |
| figures (DRC check about 25 s, two corners about 3 s each) | about 35 s |

## Failures and limits

- The flow takes about 12.5 minutes of CPU, where a few minutes were the aim. The detailed router alone takes 8 minutes, and each of its first three iterations takes 2.2 to 2.8 minutes, whatever the violation count. A profile of the router showed most of the time in its maze search. A larger core (35 %) gave the same router time, and the platform's own tracks made pin access six times slower. The first run, without cell padding and at 35 % utilisation, took 18 minutes.
- The global route leaves Metal4 and Metal5 nearly empty (14 and 2 guide regions against 5533 on Metal1, 4718 on Metal2 and 2254 on Metal3), so the detailed router works in the three lowest layers. The platform's layer adjustment of 0.05 in place of our 0.3 (flow/ copied to build/flowexp with that one change, `bash flow/run.sh build/flowexp/run_a`) gave the same guides on every layer, 596 violations after the first iteration against 625, a router time of 6 min 55 s against 8 min 49 s, 657 s of CPU for the whole flow, and the same six figures (setup 1.341 ns at fast against 1.348). Both runs shared the machine with other simulations, which moves CPU time by up to 40 %, so the two router times are not compared here, and the setting stays until a run alone compares them. Neither moves wiring onto Metal4 and Metal5.
- `make lvs` of the stock flow fails as installed and is not run. The bench gives no LVS and no KLayout DRC of 6_final.gds.
- A trial run stopped with `unexpected EOF while looking for matching '"'` after flow/run.sh was rewritten while it ran, because bash reads a script as it goes. The script must not be edited while a run uses it.
- `drt::check_drc -box` takes database units, and microns stopped it with a TypeError. The figures check the whole design with no box.
