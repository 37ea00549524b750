* capacitors of a small integrator network, with a switch and a device that are not capacitors
.subckt network inp vgp vgn outp outn vss
xcin inp vgn cap_cmim w=20u l=20u
xca1 vgp outn cap_cmim w=10u l=10u
xca2 outn vgp cap_cmim w=10u l=10u
cwire vgp vss 25f
xwire vgp vss cparasitic c=10f
xswitch vgp outn on onb vdd vss tgate
xmos vgp vgn vss vss sg13_hv_nmos w=1u l=1u ng=1
.ends network
.subckt other vgp outn
xcap vgp outn cap_cmim w=5u l=5u
.ends other
cport outp 0 2p
