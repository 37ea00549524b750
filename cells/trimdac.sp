.subckt trimdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd vss

* REFERENCE
* unit device 1.2 x 10 um at 40 nA, gm/ID 10.7 (33 nA/um at L 10, tt), so 63 units share the 2.5 uA
* that the bias cell sinks from idac. The count sets the step, 0.194 mV at tt, 27 C.
xmref idac idac vdd vdd sg13_hv_pmos w=75.6u l=10u ng=63

* CASCODES
* one per fold node, 2.5 uA at code 0 and 5 uA at full scale, gm/ID 15.5 to 12.5 at L 0.5
* (250 to 500 nA/um, VSB 0), which sets cp and cn 0.33 to 0.38 V below vdd (vbcp 1.03 V below vdd).
* Each sits in an n-well on its own source, and only their drains reach the fold nodes (about 4 fF each).
xmcasp foldp vbcp cp cp sg13_hv_pmos w=10u l=0.5u ng=2
xmcasn foldn vbcp cn cn sg13_hv_pmos w=10u l=0.5u ng=2

* COMMON-MODE RETURN
* The DAC always delivers 2.5 uA into each fold node, which would lift OTA1's output common mode by
* about 70 mV through the CMFB. A copy of the reference takes it back out of both nodes, and it tracks
* the DAC over temperature. gm/ID 10 at L 5 (0.25 uA/um) for the NMOS.
xmcmsrc cmd idac vdd vdd sg13_hv_pmos w=75.6u l=10u ng=63
xmcmd cmd cmd vss vss sg13_hv_nmos w=10u l=5u ng=1
xmcmp foldp cmd vss vss sg13_hv_nmos w=10u l=5u ng=1
xmcmn foldn cmd vss vss sg13_hv_nmos w=10u l=5u ng=1

* SIGN
* x goes to cp and y to cn for trim_s = 0, and the other way round for trim_s = 1. y carries up to
* 5 uA at full scale, and these switches drop 5.3 mV there at ss, 3.0 V, 125 C (4.3 mV at 27 C).
xis trim_s sb vdd vss trimdac_inv
xmsxp cp trim_s x vdd sg13_hv_pmos w=10u l=0.5u ng=2
xmsyn cn trim_s y vdd sg13_hv_pmos w=10u l=0.5u ng=2
xmsxn cn sb x vdd sg13_hv_pmos w=10u l=0.5u ng=2
xmsyp cp sb y vdd sg13_hv_pmos w=10u l=0.5u ng=2

* BITS
* Bit k is two halves of 2^k units, a and b. Half b always feeds y. Half a feeds x with the bit off
* and y with it on. The common-mode current into the fold nodes is therefore the same at every code.
* Half b passes a switch that is always on, so both halves see the same series device and drain voltage.
* The switches are in triode with VSG near 2.9 V and drop 7.7 mV at tt (12.7 mV at ss, 3.0 V, 125 C)
* at the 1.3 uA of a bit-5 half. The unit sources keep 0.32 to 0.37 V at tt.

* BIT 0
xms0a s0a idac vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xms0b s0b idac vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xi0 trim0 trim0b vdd vss trimdac_inv
xmw0ax x trim0 s0a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw0ay y trim0b s0a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw0b y vss s0b vdd sg13_hv_pmos w=1u l=0.5u ng=1

* BIT 1
xms1a s1a idac vdd vdd sg13_hv_pmos w=2.4u l=10u ng=2
xms1b s1b idac vdd vdd sg13_hv_pmos w=2.4u l=10u ng=2
xi1 trim1 trim1b vdd vss trimdac_inv
xmw1ax x trim1 s1a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw1ay y trim1b s1a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw1b y vss s1b vdd sg13_hv_pmos w=1u l=0.5u ng=1

* BIT 2
xms2a s2a idac vdd vdd sg13_hv_pmos w=4.8u l=10u ng=4
xms2b s2b idac vdd vdd sg13_hv_pmos w=4.8u l=10u ng=4
xi2 trim2 trim2b vdd vss trimdac_inv
xmw2ax x trim2 s2a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw2ay y trim2b s2a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw2b y vss s2b vdd sg13_hv_pmos w=1u l=0.5u ng=1

* BIT 3
xms3a s3a idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xms3b s3b idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xi3 trim3 trim3b vdd vss trimdac_inv
xmw3ax x trim3 s3a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw3ay y trim3b s3a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw3b y vss s3b vdd sg13_hv_pmos w=1u l=0.5u ng=1

* BIT 4
xms4a s4a idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xms4b s4b idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xi4 trim4 trim4b vdd vss trimdac_inv
xmw4ax x trim4 s4a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw4ay y trim4b s4a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw4b y vss s4b vdd sg13_hv_pmos w=1u l=0.5u ng=1

* BIT 5
xms5a s5a idac vdd vdd sg13_hv_pmos w=38.4u l=10u ng=32
xms5b s5b idac vdd vdd sg13_hv_pmos w=38.4u l=10u ng=32
xi5 trim5 trim5b vdd vss trimdac_inv
xmw5ax x trim5 s5a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw5ay y trim5b s5a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw5b y vss s5b vdd sg13_hv_pmos w=1u l=0.5u ng=1
.ends trimdac

* LOGIC
* static hv CMOS at the card's shortest lengths, from vdd
.subckt trimdac_inv a y vdd vss
xmp y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends trimdac_inv
