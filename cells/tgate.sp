.subckt tgate a b on onb vdd vss
* Sized on the on-resistance at ss, 3.0 V, over 0.6 to 2.4 V. The peak sits near 1.95 V, where
* the NMOS is cut off and the PMOS conducts alone: 1.00 kOhm at -40 C and 1.22 kOhm at 125 C.
xn a on b vss sg13_hv_nmos w=4u l=0.45u ng=2 $ triode, 380 Ohm at 0.6 V ss -40 C, carries the low half
xp a onb b vdd sg13_hv_pmos w=10u l=0.4u ng=4 $ triode, sets the 1.22 kOhm peak at ss 125 C
.ends tgate
