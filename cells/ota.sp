.subckt ota inp inn outp outn cmc foldp foldn vbp vbcp vbcn vbn vdd vss

* TAIL
* 40 uA, gm/ID 8 at L 2 (0.36 uA/um), matches the bias copy of vbp
xmtail tail vbp vdd vdd sg13_hv_pmos w=111.96u l=2u ng=12 $ 12 drawn fingers of 9.33 um

* INPUT PAIR
* foldp is the drain of the inp device and feeds outn; foldn is the drain of the inn device and feeds outp.
* 20 uA a side, gm/ID 20 at L 0.5 (85 nA/um), n-well on the common source
xmin1 foldp inp tail tail sg13_hv_pmos w=240u l=0.5u ng=24
xmin2 foldn inn tail tail sg13_hv_pmos w=240u l=0.5u ng=24

* FOLD SINKS
* 35 uA, gm/ID 10 at L 2 (0.66 uA/um)
xmsink1 foldp vbn vss vss sg13_hv_nmos w=54u l=2u ng=6
xmsink2 foldn vbn vss vss sg13_hv_nmos w=54u l=2u ng=6

* NMOS CASCODES
* 15 uA, gm/ID 12 at L 1 and VSB 0.4 (0.93 uA/um)
xmcn1 outn vbcn foldp vss sg13_hv_nmos w=16u l=1u ng=2
xmcn2 outp vbcn foldn vss sg13_hv_nmos w=16u l=1u ng=2

* PMOS CASCODES
* 15 uA, gm/ID 12 at L 0.5 (0.55 uA/um)
xmcp1 outn vbcp loadn vdd sg13_hv_pmos w=28u l=0.5u ng=4
xmcp2 outp vbcp loadp vdd sg13_hv_pmos w=28u l=0.5u ng=4

* SPLIT LOADS
* 7.5 uA each half, gm/ID 8 at L 2; the cmc half closes the common-mode loop
xmla1 loadn vbp vdd vdd sg13_hv_pmos w=21u l=2u ng=3
xmlb1 loadn cmc vdd vdd sg13_hv_pmos w=21u l=2u ng=3
xmla2 loadp vbp vdd vdd sg13_hv_pmos w=21u l=2u ng=3
xmlb2 loadp cmc vdd vdd sg13_hv_pmos w=21u l=2u ng=3
.ends ota
