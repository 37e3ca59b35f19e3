Sequencer
=========

The sequencer (rtl/logmap_sequencer.sv) is synthesised to sky130_fd_sc_hd cells and placed and routed by the kit's stock OpenROAD flow on the sky130hd platform. It is clocked by clk at 160 kHz. The trip latch ``trip_edge`` is clocked by cmp, the comparator output, so the design has two clocks. en is the only reset and acts asynchronously on every register.

Timing constraints
------------------

flow/logmap_sequencer.sdc defines clk and cmp as clocks of 6.25 us and derates every cell delay by 5% early and late. The two clocks are asynchronous. Every path from one to the other, and every path from en, is bounded at 62.5 ns (1% of a clock, which moves a trip by at most 0.01 LSB) with no hold check, because either order of the two edges gives a correct code and only the delay matters. Outputs are referred to clk with no external delay and each drives 5 fF.

Flow settings
-------------

flow/config.mk sets the flow's corners to slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), which bracket the converter's 0 to 70 C and 1.62 to 1.98 V. Timing is repaired after the clock tree by flow/post_cts.tcl, with a hold margin of 0.1 ns. The tie cells (conb_1) are padded by one site on each side before every legalisation, because conb_1 beside some cells breaks the kit's npc.2 rule.

The clock tree uses clkbuf_2 and clkbuf_4 only. At 160 kHz its skew does not matter but its switching power does, and the stock clkbuf_16 tree gave 0.235 uW of clock power against 0.120 uW.

benches/flow.py runs the flow in its own folder, then times the routed netlist with OpenSTA at each corner on its own, with the SPEF that the flow extracts. The flow writes one SPEF from the platform's nominal OpenRCX rules, the only rule set it ships, so both corners use the same parasitics. The bench refuses a timing report in which a driven net has no parasitics.

Results
-------

``python3 benches/flow.py --results build/flow`` (the recipe of ``make build``) on commit 0007292:

========================== ==============================================================
Figure                     Value
========================== ==============================================================
worst setup slack          58.717 ns, slow, cmp to plate_zero against the 62.5 ns bound
worst hold slack           0.2031 ns, fast, enable_meta to run
detailed-route violations  0
cells                      198, of which 43 flip-flops and 45 clkbuf and clkdlybuf4s15 buffers
die                        75 um x 75 um
========================== ==============================================================

The worst path within clk alone has 6242.4 ns of setup slack at slow. No Magic or KLayout DRC is run on the routed sequencer's GDS. The detailed router's own count is the figure judged.

Reset test
----------

benches/reset.py simulates the routed netlist that ``make build`` leaves in build/flow, in Icarus with the kit's functional cell models (tests/reset/logmap_sequencer_reset_tb.sv). The bench fails when that netlist is missing. Its flip-flops are given 0.1 ns from clock or reset to output. en is unknown until it is driven low 10 us into the run, while clk and cmp are still unknown, so only the asynchronous reset can define the outputs. clk becomes known 1.4 clocks later and cmp one clock after clk. All 21 output bits are checked 1 ns after en falls and at every change from then on. The testbench holds en low for four clocks, raises it and runs the power-up and five frames with trips at 37.3, 0.3, none, 254.5 and 120.4 clocks, drops en again and makes clk and cmp unknown once more. Any bit that is unknown or floating at a check counts once in unknown_outputs.

Testbench around the model
--------------------------

benches/sequencer.py runs tests/sequencer/logmap_model_tb.sv, which drives the real-number model of the converter (model/logmap_model.sv, with the sequencer inside it) with the parameters of tests/cases/model_parameters_typical.txt. It checks every control output against the step counter, that each code equals the de-integration clocks counted before the model's comparator rose, that codes rise over a directed sweep of 31 currents and keep their order over 24 random ones, the power-up and the first valid code at clock edge 899, code 0 with the early auto-zero at 100 pA, code 255 with over at 5 uA and the recovery after it, comparator pulses in HOLD, and en dropped in integration, in HOLD, in power-up and just after a code load, each followed by a fresh wake. A one-clock en pulse must not wake the converter.

tests/sequencer/run.sh keeps the earlier unit testbench of the sequencer alone, with its own vo1 model and directed trip times.

Both testbenches force a second cmp pulse of 100 ns after the trip, once the clamp has parked cmp, and place it from the clock edge that follows the trip. One pulse lies between the trip and that edge and ends 200 ns (model) or 100 ns (unit testbench) before it, and the other starts 5 ns after it. The first pulse comes before hold has taken the trip, so only trip_edge keeps the plate at zero then. The model testbench forces its pulses at 62.2 nA, where the trip falls early enough in its clock for the first pulse to follow the parking, and a pulse that cannot be placed fails the run.

Planted faults
--------------

Each fault is a patch to a copy of rtl/logmap_sequencer.sv. tests/test_sequencer_faults.py applies each one and requires the listed testbenches to fail, and the unpatched sources to pass. In a sign-off run each is a fault on the sequencer_bench row. The reset bench is tested on the patched RTL and on its Yosys netlist (scripts/sequencer_synth.tcl), because a patch does not reach the routed netlist.

=========================================== ================================================ ===================================
Patch in tests/faults                       Planted bug                                      Testbenches that fail
=========================================== ================================================ ===================================
sequencer_single_stage_sync.patch           one stage of the trip synchroniser removed       model
sequencer_toggle_trip_latch.patch           trip latch toggles on every rising edge of cmp   model and unit
sequencer_synchronous_reset.patch           registers cleared on a clock edge, not by en     model, unit and reset
=========================================== ================================================ ===================================
