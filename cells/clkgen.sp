.subckt clkgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* INPUT BUFFER
* Power-down forces both clock and clock_b low, so neither latch gate passes a clock and every
* phase stays low (every switch open). Only the first gate's input still toggles.
xbuffer1 clk pd clock_b vdd vss clkgen_nor
xbuffer2 clock_b pd clock vdd vss clkgen_nor

* NON-OVERLAP LATCH
* Each gate waits for the other phase's late output itself, so the gap holds under any load.
* request1 = NOR(clock_b, p2) and request2 = NOR(clock, p1), each made as a pass gate (below).
xlatch1 clock p2 p2b request1 vdd vss clkgen_gate
xlatch2 clock_b p1 p1b request2 vdd vss clkgen_gate

* PHASE 1
xgap1 request1 early1_b early1 vdd vss clkgen_delay length=96u
xlead1 early1 late1_b late1 vdd vss clkgen_delay length=48u
xout1e early1_b p1e vdd vss clkgen_out
xout1eb early1 p1eb vdd vss clkgen_out
xout1 late1_b p1 vdd vss clkgen_out
xout1b late1 p1b vdd vss clkgen_out

* PHASE 2
xgap2 request2 early2_b early2 vdd vss clkgen_delay length=96u
xlead2 early2 late2_b late2 vdd vss clkgen_delay length=48u
xout2e early2_b p2e vdd vss clkgen_out
xout2eb early2 p2eb vdd vss clkgen_out
xout2 late2_b p2 vdd vss clkgen_out
xout2b late2 p2b vdd vss clkgen_out
.ends clkgen

.subckt clkgen_inv in out vdd vss
xn out in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ gm/ID 3, L 0.5, ss: 46 uA/um
xp out in vdd vdd sg13_hv_pmos w=1.8u l=0.4u ng=1 $ gm/ID 3, L 0.5, ss: 12 uA/um, so 3 times wn
.ends clkgen_inv

* pd's PMOS sits at vdd, so the series node is held at vdd whenever the filter runs
.subckt clkgen_nor in pd out vdd vss
xn out in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as clkgen_inv
xnpd out pd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xppd series pd vdd vdd sg13_hv_pmos w=3.6u l=0.4u ng=1 $ twice clkgen_inv's PMOS for the stack
xp out in series vdd sg13_hv_pmos w=3.6u l=0.4u ng=1
.ends clkgen_nor

* NOR of the clock's complement and the other phase without a series stack: a transmission gate
* passes the clock while the other phase is low, and an NMOS holds the output low while it is high.
* The two-input CMOS NOR that came before left its series PMOS node floating between edges, and the
* solver's first huge Newton iterates came from there (Design failures, "Transient stalls").
.subckt clkgen_gate pass hold holdb out vdd vss
xnh out hold vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as clkgen_inv
xnt out holdb pass vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as clkgen_inv
xpt out hold pass vdd sg13_hv_pmos w=1.8u l=0.4u ng=1 $ as clkgen_inv
.ends clkgen_gate

* RC DELAY
* rppd at 260 Ohm/sq into 200 fF of cap_cmim, about 10 ns at 192 squares (50 kOhm). With the latch
* and drivers this gives a gap of 9.9 ns at tt and 7.7 ns at ff 3.6 V -40 C, and half the length a
* lead of 3.5 ns or more (tests/test_clkgen.py on 207fb14). Long-channel inverters did this before, but their channel charge kicked
* the slow nodes up to 0.85 V below ground and 0.6 V above vdd at every edge.
.subckt clkgen_delay in out_b out vdd vss length=96u
xr in slow vss rppd w=0.5u l={length} b=0
xc slow vss cap_cmim w=11.5u l=11.5u
xrestore slow out_b vdd vss clkgen_pre
xrestoreb out_b out vdd vss clkgen_pre
.ends clkgen_delay

* Each drives one clkgen_out and the next delay, about fan-out 4.
.subckt clkgen_pre in out vdd vss
xn out in vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
xp out in vdd vdd sg13_hv_pmos w=3.6u l=0.4u ng=1 $ 3 times wn
.ends clkgen_pre

.subckt clkgen_out in out vdd vss
xn out in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ 4.4 ns 10-90% into 0.7 pF at ss 3.0 V 125 C
xp out in vdd vdd sg13_hv_pmos w=9u l=0.4u ng=2 $ 3 times wn
.ends clkgen_out
