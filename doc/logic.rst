======================================
rail_ctrl: control logic of the rail
======================================

1 Design
========

rail_ctrl is the rail's control block, synthesisable SystemVerilog in
``logic/rail_ctrl.sv`` on the kit's sg13g2_stdcell library, clocked by the
25 MHz pump clock. It holds the 5-bit trim code, enables the pump once the
code is in place, and tells the chip when the rail has first reached
regulation.

The reset rst_n is asserted asynchronously and released through a two-flop
chain on clk, so every other register leaves reset on the same edge. On the
first edge after that release the trim register takes the code of the chip's
non-volatile store when nv_valid is high, and code 16 otherwise. The pump
cannot be enabled before this reload, so a part trimmed at test keeps its
code over every later power-up. A separate valid bit marks an unprogrammed
store, because codes 0 and 31 are legal trim results at the ends of the span
and no store word can stand for an empty store.

At test the code is shifted in serially on trim_load and trim_data, MSB
first, and applied on the edge after trim_load falls. The register keeps its
old code while the bits are shifted, so the divider never sees a partial
code; the production trim search steps the code this way with the pump
running. A load of more than five bits keeps the last five.

en_in passes a two-flop synchroniser, and pump_en follows it one edge later,
once the reload is done. The comparator's pump_req (high while the rail is
below its setpoint) passes its own two-flop synchroniser. ready rises on the
first low request that was sampled after pump_en rose, which is the first
decision that the rail has reached the setpoint, and falls with pump_en when
enable falls or reset is asserted. All outputs come straight from registers.

2 Ports
=======

The table below gives the ports. Every input is sampled on the rising edge
of clk.

===============  =========  ============================================================
Port             Direction  Function
===============  =========  ============================================================
clk              input      25 MHz pump clock
rst_n            input      Reset, active low, asserted asynchronously, released on clk
en_in            input      Raw enable, asynchronous; synchronised by two flops
trim_load        input      Serial load at test; the code is applied when it falls
trim_data        input      Serial code bit, MSB first, sampled while trim_load is high
nv_code[4:0]     input      Trim code of the non-volatile store, static from before reset ends
nv_valid         input      High when the store holds a code; low gives code 16
pump_req         input      Comparator request, high while the rail is below setpoint
trim[4:0]        output     Divider code to the analog block, 16 in reset
pump_en          output     Pump enable to the analog block's en
ready            output     High from the first regulation after enable until enable falls
===============  =========  ============================================================

3 Sequence
==========

The table below gives the latency of each step in rising edges of clk.

====================================  =======================================
Event                                 Result
====================================  =======================================
rst_n asserted                        trim 16, pump_en and ready low at once
rst_n released                        reload on the third edge
en_in high through reset              pump_en on the fifth edge after release
en_in rises, reload done              pump_en on the third edge
pump_en high                          ready on the third edge at the earliest
pump_req low, pump_en high two edges  ready on the third edge
en_in falls                           pump_en and ready low on the third edge
trim_load falls                       trim takes the shifted code on the next edge
====================================  =======================================

4 Verification
==============

``logic/rail_ctrl_tb.sv`` runs rail_ctrl around the real-number model
``bugle_rail_model`` in Icarus Verilog (``-g2012``) and counts failed checks.
It resets with an unprogrammed store and checks code 16, enables and waits
for ready, loads code 22 serially with the pump running, toggles en_in in the
middle of the run, resets with store codes 22 and 7 with en_in held high, and
resets once more with an unprogrammed store. It checks the latencies of
section 3 for pump_en, and a monitor checks the code at every start of the
pump and at every change of the code while it runs.
``logic/rail_ctrl_reset_tb.sv`` asserts reset at power-up, while running, in
the middle of a serial load and after eight rounds of random inputs (fixed
seed), with every input unknown while reset is asserted, and counts unknown
outputs at 755 points in and after reset.

``logic/run_logic.py`` compiles and runs both, and prints failures and
unknowns; a compile error, a failed run or a missing figure exits non-zero.
It finds the model at ``model/bugle_rail_model.sv``, which ``make logic
MODEL=PATH`` or ``--model PATH`` replaces. The bench logic of
``signoff/bugle_rail.toml`` runs it with no corners.

The table below gives the runs of 2026-12-25. The first row runs the bench
around the project's real-number model ``model/bugle_rail_model.sv`` at its
typical defaults; the other rows ran before the model was merged, with a
stand-in outside the project that steps the rail by fixed packets on each
clock edge, and exercise the logic's sequences, not the model's settling.

======================================  ============  ========  =============================================
Run                                     failures      unknowns  Source
======================================  ============  ========  =============================================
RTL, project's model                    0 (76 checks) 0         ``signoff sim`` of bench logic
RTL, stand-in model                     0 (76 checks) 0         ``signoff sim`` of bench logic, 1.0 s of CPU
RTL with the planted fault              4             0         ``signoff sim`` of bench logic on a patched copy
Routed netlist, stand-in model          0             0         Icarus on the flow's ``6_final.v``, no delays
======================================  ============  ========  =============================================

The planted fault ``tests/faults/skip_reload.patch`` leaves out the reload
from the store, so every reset returns code 16. Its ``[[fault]]`` entry names
the row logic_bench, which it fails: the reload after the resets with codes
22 and 7 reads 16, and the pump starts on code 16 twice.

5 Physical design
=================

``flow/run_flow.py`` (``make flow``) runs the kit's stock OpenROAD flow
scripts on rail_ctrl in ``build/flow/work``, with the settings in
``flow/config.mk``: the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries as the flow's two corners, a hold margin of 0.1 ns, clock-tree
clusters of eight, the constraints read again once the tree is built, tracks
on the cells' grid and no decap fill. ``flow/rail_ctrl.sdc`` sets the 40 ns
clock, 5% early and late derates, 8 ns budgets at the test port and the
outputs, and a 20 ns bound without hold on the asynchronous inputs. After
the flow the script stops if Yosys's check pass reports a problem or a latch
cell is in the netlist. It then counts the router's violations and the
antenna violations of the final database, and times the routed netlist with its
extracted parasitics in OpenSTA, one corner at a time. The table below gives
the figures of ``signoff sim signoff/bugle_rail.toml flow`` of 2026-12-25.

========================================  ===============  ======
Figure                                    Value            Limit
========================================  ===============  ======
Routing and antenna violations            0                0
Worst slack, slow corner (hold)           0.3285 ns        0
Worst slack, fast corner (hold)           0.1093 ns        0
Worst setup slack, slow and fast          19.37, 19.75 ns  none
Cells after synthesis (22 flip-flops)     59               none
Die                                       106 x 106 um     none
CPU time of the whole bench               40 s user        none
========================================  ===============  ======

The extraction uses the flow's nominal rules at both corners, not the
maximum and minimum RC of a timing sign-off.

6 Co-simulation with the rail
=============================

The rail, startup, idle and trim benches run rail_ctrl in the transient:
``benches/control.inc`` holds it, ``make cosim`` compiles it with Icarus,
and ngspice's d_cosim runs it. clk and pump_req reach the logic through ADC
bridges at half the supply. pump_en and trim[4:0] leave it through DAC
bridges with 1 ns edges, scaled to the supply's ramp, and then through the
bench's 100 ohm. In the rail, startup and idle benches the serial load is
idle and the store holds code 16, marked valid
(``benches/control_fixed.inc``). In the rail bench reset is released at
0.15 us and en_in rises at 0.3 us, so pump_en reaches the pins at 0.413 us;
settling is counted from en_in. The startup bench holds reset until its
supply ramp ends at 1 us, with en_in high from the start.

The trim bench starts its search from an unprogrammed store, so rail_ctrl
takes code 16, and shifts each further code in on trim_load and trim_data
from a falling clock edge; the code reaches the pins 5.5 periods after the
first bit, and the bench fails if the pins then hold another code. Its
crossing runs put the code found in the store, marked valid, and rail_ctrl
reloads it at reset. Icarus cannot be started twice in one process, so each
of its transients runs in a process of its own (``doc/trim.rst``).

The table below sets the first run of the rail bench under rail_ctrl
(``signoff sim`` at tt, 2026-12-25, before the clock driver's quiescent fix,
settling counted from pump_en) beside the rail bench at tt in the sign-off
run of commit 52bbfcd, both with the extracted pump core.

=======================  ===================  ================
Figure                   under rail_ctrl, tt  rail, tt
=======================  ===================  ================
Output                   2.4026 V             2.4026 V
Ripple                   5.01 mV              5.00 mV
Settling to 2%           2.22 us              2.22 us
Efficiency               36.3%                36.3%
sg13_lv pair             1.2026 V             1.2023 V
Accepted, rejected       152,274, 58,179      not recorded
CPU time                 856 s user           826 to 984 s
=======================  ===================  ================
