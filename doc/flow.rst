Sequencer implementation
========================

The calibration sequencer (rtl/warlume_cal.sv) is taken from RTL to GDS by the stock
OpenROAD-flow-scripts on its sky130hd platform. The configuration in flow/ is the design's own,
and nothing of the flow or the kit is copied into the project. flow/run_flow.sh runs the flow in
a work folder, times the result at a slow and a fast corner, and prints the two figures that
signoff judges. A separate reset test simulates a Yosys netlist of the same RTL with the kit's
cell models.

Flow configuration
------------------

The block sits on a 70 x 70 um die with a fixed core area. The SDC (flow/warlume_cal.sdc) defines
clk at 1000 ns. Inputs arrive at most 20% of the period after the edge and outputs are
required 20% of the period before the next one. Both minimum delays are 0, so that an outside
register that launches or samples right at the edge is covered. Port delays count from the mean
clock arrival at the registers (signoff's sdc.tcl), and the SDC is read again after the clock
tree is built for that reason. Every input has a 0.3 ns transition and every output a 20 fF
load.

================================  ==========================================================
setting                           value
================================  ==========================================================
platform                          sky130hd, stock
front end                         Yosys with read_slang (SYNTH_HDL_FRONTEND = slang)
die, core                         0 0 70 70 um, 5.52 5.44 64.4 64.6 um
clock uncertainty                 0.25 ns setup, 0.1 ns hold
slow corner                       sky130_fd_sc_hd__ss_n40C_1v60.lib
fast corner                       sky130_fd_sc_hd__ff_n40C_1v95.lib
HOLD_SLACK_MARGIN                 0.2 ns
timing repair after the tree      POST_CTS_TCL (flow/post_cts.tcl), SKIP_CTS_REPAIR_TIMING = 1
conb_1 padding                    one site each side, before every legalisation (flow/padding.tcl)
OR_SEED                           7
NUM_CORES                         from the environment, 2 by default
================================  ==========================================================

The slow library is the nearest one below the specification's ss corner (1.62 V, -40 C). The
fast library is the fastest that the kit provides, and at light loads it is faster than ff at
100 C. The kit has no Liberty at the specification's ff voltage of 1.98 V, and the 5% early
derate is taken to cover the last 30 mV.

Measurement
-----------

After the flow, its drc target runs KLayout's sky130hd deck on the final GDS. Sign-off
timing then runs openroad once per corner on 6_final.odb with the SPEF of the flow's RCX
extraction and only that corner's Liberty. The same SDC is read with the tree built, and a 5%
derate is applied early and late (set_timing_derate -early 0.95 -late 1.05) to cells and nets,
on clock and data paths. Recovery and removal checks are included. A corner with an
unconstrained endpoint, a loop or an unclocked register stops the script.

flow/flow_figures.py reads the reports and prints the figures.

=====================  ============================================================================
figure                 definition
=====================  ============================================================================
flow.violations        detailed-routing DRC violations (the larger of the router's metric and its
                       5_route_drc.rpt list), plus nets with antenna violations after routing,
                       plus the count of KLayout's deck (6_drc_count.rpt)
flow.worst_slack_ns    the smallest of setup and hold slack at the slow and the fast corner
=====================  ============================================================================

A missing or unreadable report stops the script with a non-zero exit and prints no figure. The
flow's own ``make lvs`` fails as installed on sky130hd, and no figure depends on it.

Results
-------

Figures of ``signoff sim signoff/warlume.toml flow``, which runs flow/run_flow.sh. ``make flow``
gave the same figures into build/flow.

===============================  ============================================================
item                             result
===============================  ============================================================
violations                       0 (routing 0, antenna 0, KLayout 0)
worst slack                      0.188 ns, hold at fast, bias_en register to itself
worst hold at slow               0.813 ns
worst setup                      596.70 ns at slow, en to the hold output
cells after synthesis            146 (1,744 um²)
standard cells placed            243, of which 36 flip-flops, 52 timing-repair buffers,
                                 8 clock-tree cells and 46 taps, plus 263 fill cells
cell area                        2,394 um², 71% of the 3,363 um² core
die                              70 x 70 um (4,900 um²)
wall time                        78 to 94 s with NUM_CORES = 2, of which 55 s in the flow's steps
===============================  ============================================================

Most of the timing-repair buffers are hold buffers on the input paths, which the minimum input
delay of 0 requires.

Reset test of the synthesised netlist
-------------------------------------

benches/logic_reset.sh synthesises the RTL with Yosys (benches/logic_synth.tcl) onto
sky130_fd_sc_hd cells with the typical Liberty. It then simulates that netlist in Icarus Verilog
with the kit's functional cell models (primitives.v and sky130_fd_sc_hd.v, -DFUNCTIONAL
-DUNIT_DELAY=#1), in which every register starts unknown. The testbench
(tests/logic/warlume_cal_reset_tb.sv) holds two copies of the netlist. Both are reset with en low
and then with en high. One copy is released with en high, and the other with en low until en
rises three edges later. Every output bit of both copies (bias_en, cal, hold, pol, mag, half,
hpol, done and code) is checked for x or z six times, 12 checks of 18 bits in all, the last
after the calibration sequence has finished.

The script prints ``unknown_outputs = N``, the number of unknown bits found over all checks. It
takes the work folder as its first argument (default $SIGNOFF_DIR) and a netlist to simulate in
place of the synthesis as its second. A failed compile or simulation, a netlist with no cells or
no flip-flops, or a testbench that does not make all 12 checks ends it with a non-zero exit and
no count.

===========================  ==============================================
item                         result
===========================  ==============================================
unknown outputs              0
cells after synthesis        129, of which 36 flip-flops (1,543 um²)
run time                     about 1 s
===========================  ==============================================

``make logic-test`` runs tests/logic/test_logic_reset.sh. A copy of the netlist with mag[2]
forced to x gives exactly 12, and a missing netlist, an empty one, the RTL in place of a netlist
and a copy that ends the simulation before the checks all fail.
