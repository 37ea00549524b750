.subckt trimdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd vss

* REFERENCE
* unit device 1.2 x 10 um at 40 nA, gm/ID 10.7 (33 nA/um at L 10, tt), so 63 units share the 2.5 uA
* that the bias cell sinks from idac. The count sets the step, 0.194 mV at tt, 27 C.
xmref idac idac vdd vdd sg13_hv_pmos w=75.6u l=10u ng=63

* CASCODES
* one per fold node, 2.5 uA at code 0 and 5 uA at full scale, gm/ID 15.5 to 12.5 at L 0.5
* (250 to 500 nA/um, VSB 0), which leaves the unit sources 0.33 to 0.38 V with vbcp 1.03 V below vdd.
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
xis trim_s sb vdd vss trimdac_inv

* BITS
* Bit k is two halves of 2^k units, a and b. With the bit off, a feeds cp and b feeds cn. With it on,
* both feed cn for trim_s = 0 (a positive offset) or cp for trim_s = 1. The common-mode current into
* the fold nodes is therefore the same at every code.
* The switches are in triode at a VSG near 2.9 V and drop under 10 mV at the 1.3 uA of a bit-5 half.

* BIT 0
xms0a s0a idac vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xms0b s0b idac vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmw0ap cp ap0 s0a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw0an cn an0 s0a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw0bp cp bp0 s0b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw0bn cn bn0 s0b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xna0 trim0 sb an0 vdd vss trimdac_nand2
xia0 an0 ap0 vdd vss trimdac_inv
xnb0 trim0 trim_s bp0 vdd vss trimdac_nand2
xib0 bp0 bn0 vdd vss trimdac_inv

* BIT 1
xms1a s1a idac vdd vdd sg13_hv_pmos w=2.4u l=10u ng=2
xms1b s1b idac vdd vdd sg13_hv_pmos w=2.4u l=10u ng=2
xmw1ap cp ap1 s1a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw1an cn an1 s1a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw1bp cp bp1 s1b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw1bn cn bn1 s1b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xna1 trim1 sb an1 vdd vss trimdac_nand2
xia1 an1 ap1 vdd vss trimdac_inv
xnb1 trim1 trim_s bp1 vdd vss trimdac_nand2
xib1 bp1 bn1 vdd vss trimdac_inv

* BIT 2
xms2a s2a idac vdd vdd sg13_hv_pmos w=4.8u l=10u ng=4
xms2b s2b idac vdd vdd sg13_hv_pmos w=4.8u l=10u ng=4
xmw2ap cp ap2 s2a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw2an cn an2 s2a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw2bp cp bp2 s2b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw2bn cn bn2 s2b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xna2 trim2 sb an2 vdd vss trimdac_nand2
xia2 an2 ap2 vdd vss trimdac_inv
xnb2 trim2 trim_s bp2 vdd vss trimdac_nand2
xib2 bp2 bn2 vdd vss trimdac_inv

* BIT 3
xms3a s3a idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xms3b s3b idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmw3ap cp ap3 s3a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw3an cn an3 s3a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw3bp cp bp3 s3b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw3bn cn bn3 s3b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xna3 trim3 sb an3 vdd vss trimdac_nand2
xia3 an3 ap3 vdd vss trimdac_inv
xnb3 trim3 trim_s bp3 vdd vss trimdac_nand2
xib3 bp3 bn3 vdd vss trimdac_inv

* BIT 4
xms4a s4a idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xms4b s4b idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xmw4ap cp ap4 s4a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw4an cn an4 s4a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw4bp cp bp4 s4b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw4bn cn bn4 s4b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xna4 trim4 sb an4 vdd vss trimdac_nand2
xia4 an4 ap4 vdd vss trimdac_inv
xnb4 trim4 trim_s bp4 vdd vss trimdac_nand2
xib4 bp4 bn4 vdd vss trimdac_inv

* BIT 5
xms5a s5a idac vdd vdd sg13_hv_pmos w=38.4u l=10u ng=32
xms5b s5b idac vdd vdd sg13_hv_pmos w=38.4u l=10u ng=32
xmw5ap cp ap5 s5a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw5an cn an5 s5a vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw5bp cp bp5 s5b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmw5bn cn bn5 s5b vdd sg13_hv_pmos w=1u l=0.5u ng=1
xna5 trim5 sb an5 vdd vss trimdac_nand2
xia5 an5 ap5 vdd vss trimdac_inv
xnb5 trim5 trim_s bp5 vdd vss trimdac_nand2
xib5 bp5 bn5 vdd vss trimdac_inv
.ends trimdac

* LOGIC
* static hv CMOS at the card's shortest lengths, from vdd
.subckt trimdac_inv a y vdd vss
xmp y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends trimdac_inv

.subckt trimdac_nand2 a b y vdd vss
xmpa y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpb y b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmna y a mid vss sg13_hv_nmos w=2u l=0.45u ng=1
xmnb mid b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends trimdac_nand2
