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
* the DAC over temperature. gm/ID 10 at L 5 (0.25 uA/um) for the NMOS. The diode is two halves, one
* beside each sink in the drawn cell.
xmcmsrc cmd idac vdd vdd sg13_hv_pmos w=75.6u l=10u ng=63
xmcmda cmd cmd vss vss sg13_hv_nmos w=5u l=5u ng=1
xmcmdb cmd cmd vss vss sg13_hv_nmos w=5u l=5u ng=1
xmcmp foldp cmd vss vss sg13_hv_nmos w=10u l=5u ng=1
xmcmn foldn cmd vss vss sg13_hv_nmos w=10u l=5u ng=1

* HALVES
* Two halves of 63 units, a and b, in binary groups of 1, 2, 4 and 8 units and three 16-unit segments.
* A group and its namesake in the other half make a pair, turned on by a magnitude bit or, for the
* segments, by a level of the thermometer code of trim5 and trim4. A pair that is off is split, group a
* into y (cn, so foldn) and group b into x (cp, so foldp), and adds nothing. A pair that is on goes
* whole to w, which the sign sends to y (trim_s = 0) or to x. Each fold node then keeps 63 units at
* code 0, and both together 126 at every code. The sign never swaps whole halves, so codes -1, 0 and +1
* differ by one unit, and a carry moves at most 31 units of one half.

* UNIT SOURCES
xmua0 ua0 idac vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmua1 ua1 idac vdd vdd sg13_hv_pmos w=2.4u l=10u ng=2
xmua2 ua2 idac vdd vdd sg13_hv_pmos w=4.8u l=10u ng=4
xmua3 ua3 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusa1 usa1 idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xmusa2 usa2 idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xmusa3 usa3 idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xmub0 ub0 idac vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmub1 ub1 idac vdd vdd sg13_hv_pmos w=2.4u l=10u ng=2
xmub2 ub2 idac vdd vdd sg13_hv_pmos w=4.8u l=10u ng=4
xmub3 ub3 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusb1 usb1 idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xmusb2 usb2 idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16
xmusb3 usb3 idac vdd vdd sg13_hv_pmos w=19.2u l=10u ng=16

* ARRAY DUMMIES
* The single units of both halves, of the reference and of its copy each share their drain with an
* end dummy of the drawn array, whose gate and source are on vdd.
xmdua0 ua0 vdd vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmdub0 ub0 vdd vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmdref idac vdd vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmdcm cmd vdd vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1

* SWITCHES
* Two 1 x 0.5 um switches a group, in triode with VSG near 2.9 V, which drop 3.7 mV at a segment's
* 0.62 uA at tt: one to its own fold node while the pair is off, one to w while it is on.

* HALF A
xmwa0f cn trim0 ua0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa0w w mb0 ua0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa1f cn trim1 ua1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa1w w mb1 ua1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa2f cn trim2 ua2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa2w w mb2 ua2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa3f cn trim3 ua3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa3w w mb3 ua3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa1f cn t1 usa1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa1w w nt1 usa1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa2f cn t2 usa2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa2w w nt2 usa2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa3f cn t3 usa3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa3w w nt3 usa3 vdd sg13_hv_pmos w=1u l=0.5u ng=1

* HALF B
xmwb0f cp trim0 ub0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb0w w mb0 ub0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb1f cp trim1 ub1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb1w w mb1 ub1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb2f cp trim2 ub2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb2w w mb2 ub2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb3f cp trim3 ub3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb3w w mb3 ub3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb1f cp t1 usb1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb1w w nt1 usb1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb2f cp t2 usb2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb2w w nt2 usb2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb3f cp t3 usb3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb3w w nt3 usb3 vdd sg13_hv_pmos w=1u l=0.5u ng=1

* SIGN
* w carries the pairs that are on, up to 4.9 uA at full scale, and these switches drop 5.3 mV there at
* ss, 3.0 V, 125 C (4.3 mV at 27 C).
xmsn cn trim_s w vdd sg13_hv_pmos w=10u l=0.5u ng=10
xmsp cp sb w vdd sg13_hv_pmos w=10u l=0.5u ng=10

* DECODER
* sb and mb0 to mb3 are the complements of the sign and the binary bits. nt(j) is low once trim5
* and trim4 reach j, and t(j) is its complement.
xis trim_s sb vdd vss trimdac_inv
xim0 trim0 mb0 vdd vss trimdac_inv
xim1 trim1 mb1 vdd vss trimdac_inv
xim2 trim2 mb2 vdd vss trimdac_inv
xim3 trim3 mb3 vdd vss trimdac_inv
xnt1 trim5 trim4 nt1 vdd vss trimdac_nor2
xnt2 trim5 nt2 vdd vss trimdac_inv
xnt3 trim5 trim4 nt3 vdd vss trimdac_nand2
xt1 nt1 t1 vdd vss trimdac_inv
xt2 nt2 t2 vdd vss trimdac_inv
xt3 nt3 t3 vdd vss trimdac_inv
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
xmna y a na vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnb na b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends trimdac_nand2

.subckt trimdac_nor2 a b y vdd vss
xmpa pa a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpb y b pa vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmna y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnb y b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends trimdac_nor2
