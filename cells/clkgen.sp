.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* INPUT BUFFER
xbuffer1 clk clock_b vdd vss clkgen_inv
xbuffer2 clock_b clock vdd vss clkgen_inv

* NON-OVERLAP LATCH
* Each NOR waits for the other phase's late output itself, so the gap holds under any load.
xlatch1 clock_b p2 request1 vdd vss clkgen_nor
xlatch2 clock p1 request2 vdd vss clkgen_nor

* PHASE 1
xearly1a request1 early1_a vdd vss clkgen_delay
xearly1b early1_a early1_b vdd vss clkgen_delay
xearly1c early1_b early1 vdd vss clkgen_delay
xlate1a early1 late1_a vdd vss clkgen_delay
xlate1b late1_a late1 vdd vss clkgen_delay
xdrive1e early1 p1e p1eb vdd vss clkgen_driver
xdrive1 late1 p1 p1b vdd vss clkgen_driver

* PHASE 2
xearly2a request2 early2_a vdd vss clkgen_delay
xearly2b early2_a early2_b vdd vss clkgen_delay
xearly2c early2_b early2 vdd vss clkgen_delay
xlate2a early2 late2_a vdd vss clkgen_delay
xlate2b late2_a late2 vdd vss clkgen_delay
xdrive2e early2 p2e p2eb vdd vss clkgen_driver
xdrive2 late2 p2 p2b vdd vss clkgen_driver
.ends clkgen

.subckt clkgen_inv in out vdd vss
xn out in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ gm/ID 3, L 0.5, ss: 46 uA/um
xp out in vdd vdd sg13_hv_pmos w=1.8u l=0.4u ng=1 $ gm/ID 3, L 0.5, ss: 12 uA/um, so 3 times wn
.ends clkgen_inv

.subckt clkgen_nor a b out vdd vss
xna out a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as clkgen_inv
xnb out b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as clkgen_inv
xpa mid a vdd vdd sg13_hv_pmos w=3.6u l=0.4u ng=1 $ twice clkgen_inv for the series pair
xpb out b mid vdd sg13_hv_pmos w=3.6u l=0.4u ng=1 $ twice clkgen_inv for the series pair
.ends clkgen_nor

* About 1.9 ns a stage at ff 3.6 V -40 C and 4.3 ns at ss 3.0 V 125 C.
.subckt clkgen_delay in out vdd vss
xn slow in vss vss sg13_hv_nmos w=0.3u l=4u ng=1 $ L 4, 48 uA at ff 3.6 V -40 C
xp slow in vdd vdd sg13_hv_pmos w=1u l=4u ng=1 $ L 4, 34 uA at ff 3.6 V -40 C
xcap vss slow vss vss sg13_hv_nmos w=2u l=2u ng=1 $ MOS capacitor, 20 fF at vdd, 7 fF at 0 V
xrestore slow out vdd vss clkgen_inv
.ends clkgen_delay

* The complement takes one inverter more, so pb lags p by 0.2 to 0.4 ns.
.subckt clkgen_driver in p pb vdd vss
xsplit in in_b vdd vss clkgen_inv
xprep in pre_p vdd vss clkgen_pre
xprepb in_b pre_pb vdd vss clkgen_pre
xoutp pre_p p vdd vss clkgen_out
xoutpb pre_pb pb vdd vss clkgen_out
.ends clkgen_driver

.subckt clkgen_pre in out vdd vss
xn out in vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1 $ fan-out 4 into clkgen_out
xp out in vdd vdd sg13_hv_pmos w=2.4u l=0.4u ng=1 $ 3 times wn
.ends clkgen_pre

.subckt clkgen_out in out vdd vss
xn out in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 $ 2.1 ns 10-90% into 0.7 pF at ss 3.0 V 125 C
xp out in vdd vdd sg13_hv_pmos w=9u l=0.4u ng=2 $ 3 times wn
.ends clkgen_out
