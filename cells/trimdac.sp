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
* Two halves of 63 units, a and b, are steered group by group to x (cp, so foldp) or y (cn, so
* foldn). Code c puts 63 + c units on y: half a holds 63 - |c| for a negative code and 63 otherwise,
* half b holds c for a positive code and none otherwise, so the common-mode current never changes.
* The sign never swaps whole halves, and codes -1, 0 and +1 differ by one unit. Each half has binary
* groups of 1, 2 and 4 units and seven 8-unit segments in thermometer code, so a carry moves at most
* 15 units of one half.

* UNIT SOURCES
xmua0 ua0 idac vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmua1 ua1 idac vdd vdd sg13_hv_pmos w=2.4u l=10u ng=2
xmua2 ua2 idac vdd vdd sg13_hv_pmos w=4.8u l=10u ng=4
xmusa1 usa1 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusa2 usa2 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusa3 usa3 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusa4 usa4 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusa5 usa5 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusa6 usa6 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusa7 usa7 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmub0 ub0 idac vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmub1 ub1 idac vdd vdd sg13_hv_pmos w=2.4u l=10u ng=2
xmub2 ub2 idac vdd vdd sg13_hv_pmos w=4.8u l=10u ng=4
xmusb1 usb1 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusb2 usb2 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusb3 usb3 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusb4 usb4 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusb5 usb5 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusb6 usb6 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8
xmusb7 usb7 idac vdd vdd sg13_hv_pmos w=9.6u l=10u ng=8

* ARRAY DUMMIES
* The single units of both halves, of the reference and of its copy each share their drain with an
* end dummy of the drawn array, whose gate and source are on vdd.
xmdua0 ua0 vdd vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmdub0 ub0 vdd vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmdref idac vdd vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1
xmdcm cmd vdd vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1

* SWITCHES
* Four 1 x 0.5 um switches a group, in triode with VSG near 2.9 V, which drop 1.8 mV at a segment's
* 0.31 uA at tt. A path that must be on only when two lines are both low is a series pair and its
* complement a parallel pair, so no gate is needed per group: half a reaches x through sb and the
* group's complement line in series, half b reaches y through trim_s and the complement line.

* HALF A SWITCHES
xmwa0ya cn trim_s ua0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa0yb cn trim0 ua0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa0xa wa0 sb ua0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa0xb cp mb0 wa0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa1ya cn trim_s ua1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa1yb cn trim1 ua1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa1xa wa1 sb ua1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa1xb cp mb1 wa1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa2ya cn trim_s ua2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa2yb cn trim2 ua2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa2xa wa2 sb ua2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwa2xb cp mb2 wa2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa1ya cn trim_s usa1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa1yb cn t7 usa1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa1xa wsa1 sb usa1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa1xb cp nt7 wsa1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa2ya cn trim_s usa2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa2yb cn t6 usa2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa2xa wsa2 sb usa2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa2xb cp nt6 wsa2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa3ya cn trim_s usa3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa3yb cn t5 usa3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa3xa wsa3 sb usa3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa3xb cp nt5 wsa3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa4ya cn trim_s usa4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa4yb cn t4 usa4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa4xa wsa4 sb usa4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa4xb cp nt4 wsa4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa5ya cn trim_s usa5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa5yb cn t3 usa5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa5xa wsa5 sb usa5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa5xb cp nt3 wsa5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa6ya cn trim_s usa6 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa6yb cn t2 usa6 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa6xa wsa6 sb usa6 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa6xb cp nt2 wsa6 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa7ya cn trim_s usa7 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa7yb cn t1 usa7 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa7xa wsa7 sb usa7 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsa7xb cp nt1 wsa7 vdd sg13_hv_pmos w=1u l=0.5u ng=1

* HALF B SWITCHES
xmwb0xa cp sb ub0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb0xb cp trim0 ub0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb0ya wb0 trim_s ub0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb0yb cn mb0 wb0 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb1xa cp sb ub1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb1xb cp trim1 ub1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb1ya wb1 trim_s ub1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb1yb cn mb1 wb1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb2xa cp sb ub2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb2xb cp trim2 ub2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb2ya wb2 trim_s ub2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwb2yb cn mb2 wb2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb1xa cp sb usb1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb1xb cp t1 usb1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb1ya wsb1 trim_s usb1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb1yb cn nt1 wsb1 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb2xa cp sb usb2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb2xb cp t2 usb2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb2ya wsb2 trim_s usb2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb2yb cn nt2 wsb2 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb3xa cp sb usb3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb3xb cp t3 usb3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb3ya wsb3 trim_s usb3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb3yb cn nt3 wsb3 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb4xa cp sb usb4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb4xb cp t4 usb4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb4ya wsb4 trim_s usb4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb4yb cn nt4 wsb4 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb5xa cp sb usb5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb5xb cp t5 usb5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb5ya wsb5 trim_s usb5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb5yb cn nt5 wsb5 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb6xa cp sb usb6 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb6xb cp t6 usb6 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb6ya wsb6 trim_s usb6 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb6yb cn nt6 wsb6 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb7xa cp sb usb7 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb7xb cp t7 usb7 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb7ya wsb7 trim_s usb7 vdd sg13_hv_pmos w=1u l=0.5u ng=1
xmwsb7yb cn nt7 wsb7 vdd sg13_hv_pmos w=1u l=0.5u ng=1

* DECODER
* sb and mb0 to mb2 are the complements of the sign and the binary bits. nt(j) is low once m5 m4 m3
* reaches j, and t(j) is its complement.
xis trim_s sb vdd vss trimdac_inv
xim0 trim0 mb0 vdd vss trimdac_inv
xim1 trim1 mb1 vdd vss trimdac_inv
xim2 trim2 mb2 vdd vss trimdac_inv
xnt1 trim5 trim4 trim3 nt1 vdd vss trimdac_nor3
xnt2 trim5 trim4 nt2 vdd vss trimdac_nor2
xnt3 trim4 trim3 trim5 nt3 vdd vss trimdac_aoi21
xnt4 trim5 nt4 vdd vss trimdac_inv
xnt5 trim4 trim3 trim5 nt5 vdd vss trimdac_oai21
xnt6 trim5 trim4 nt6 vdd vss trimdac_nand2
xnt7 trim5 trim4 trim3 nt7 vdd vss trimdac_nand3
xt1 nt1 t1 vdd vss trimdac_inv
xt2 nt2 t2 vdd vss trimdac_inv
xt3 nt3 t3 vdd vss trimdac_inv
xt4 nt4 t4 vdd vss trimdac_inv
xt5 nt5 t5 vdd vss trimdac_inv
xt6 nt6 t6 vdd vss trimdac_inv
xt7 nt7 t7 vdd vss trimdac_inv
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

.subckt trimdac_nand3 a b c y vdd vss
xmpa y a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpb y b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpc y c vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmna y a na vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnb na b nb vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnc nb c vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends trimdac_nand3

.subckt trimdac_nor3 a b c y vdd vss
xmpa pa a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpb pb b pa vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpc y c pb vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmna y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnb y b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnc y c vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends trimdac_nor3

* y = not (a b + c)
.subckt trimdac_aoi21 a b c y vdd vss
xmpa pa a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpb pa b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpc y c pa vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmna y a na vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnb na b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnc y c vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends trimdac_aoi21

* y = not ((a + b) c)
.subckt trimdac_oai21 a b c y vdd vss
xmpa pa a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpb y b pa vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmpc y c vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xmna y a nc vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnb y b nc vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnc nc c vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends trimdac_oai21
