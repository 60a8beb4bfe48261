* hulrc_ota as planned, until the chopped schematic is netlisted
.subckt hulrc_ota vdd vss chop chop_b pbias nsink pcas fref inp inn v_c
* tails and degenerated pair
XRT1 vdd st1 vss rppd w=2u l=219.2u m=1 b=0
XMT1 s1 pbias st1 vdd sg13_lv_pmos w=341u l=4u ng=16 ad=65.2p as=65.2p pd=390u ps=390u m=1
XMI1 a1 g1 s1 s1 sg13_lv_pmos w=160u l=2u ng=16 ad=30.6p as=30.6p pd=186u ps=186u m=1
XRD s1 s2 vss rppd w=1u l=269.2u m=1 b=0
XRT2 vdd st2 vss rppd w=2u l=219.2u m=1 b=0
XMT2 s2 pbias st2 vdd sg13_lv_pmos w=341u l=4u ng=16 ad=65.2p as=65.2p pd=390u ps=390u m=1
XMI2 a2 g2 s2 s2 sg13_lv_pmos w=160u l=2u ng=16 ad=30.6p as=30.6p pd=186u ps=186u m=1
* sinks
XMN1 a1 nsink sn1 vss sg13_lv_nmos w=160u l=6u ng=8 ad=34p as=34p pd=203u ps=203u m=1
XRN1 sn1 vss vss rppd w=2u l=115.4u m=1 b=0
XMN2 a2 nsink sn2 vss sg13_lv_nmos w=160u l=6u ng=8 ad=34p as=34p pd=203u ps=203u m=1
XRN2 sn2 vss vss rppd w=2u l=115.4u m=1 b=0
* input chopper
XMCI1 inp chop_b g1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMCI2 inn chop_b g2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMCI3 inn chop g1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMCI4 inp chop g2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
* fold chopper
XMCF1 a1 chop_b f1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMCF2 a2 chop_b f2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMCF3 a1 chop f2 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMCF4 a2 chop f1 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
* folded cascodes and load mirror
XRP1 vdd sr1 vss rppd w=1u l=173.1u m=1 b=0
XMP1 sp1 o1 sr1 vdd sg13_lv_pmos w=48u l=3u ng=6 ad=10.9p as=10.9p pd=66.7u ps=66.7u m=1
XMPC1 o1 pcas q1 vdd sg13_lv_pmos w=32u l=2u ng=2 ad=10.9p as=10.9p pd=65.4u ps=65.4u m=1
XMC1 o1 bo1 f1 vss sg13_lv_nmos w=120u l=3u ng=8 ad=25.5p as=25.5p pd=153u ps=153u m=1
XRP2 vdd sr2 vss rppd w=1u l=173.1u m=1 b=0
XMP2 sp2 o1 sr2 vdd sg13_lv_pmos w=48u l=3u ng=6 ad=10.9p as=10.9p pd=66.7u ps=66.7u m=1
XMPC2 v_c pcas q2 vdd sg13_lv_pmos w=32u l=2u ng=2 ad=10.9p as=10.9p pd=65.4u ps=65.4u m=1
XMC2 v_c bo2 f2 vss sg13_lv_nmos w=120u l=3u ng=8 ad=25.5p as=25.5p pd=153u ps=153u m=1
* mirror chopper
XMCM1 sp1 chop q1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u m=1
XMCM2 sp2 chop q2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u m=1
XMCM3 sp1 chop_b q2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u m=1
XMCM4 sp2 chop_b q1 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.7u m=1
* integrating capacitor
XCI v_c vss cap_cmim w=73.3u l=73.3u m=1
* gain boosters
XRBT1 vdd sbt1 vss rppd w=0.5u l=646.2u m=1 b=0
XMBT1 tb1 pbias sbt1 vdd sg13_lv_pmos w=4.6u l=4u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u m=1
XMB11 bo1 f1 tb1 tb1 sg13_lv_pmos w=16u l=4u ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u m=1
XMB31 bo1 bd1 vss vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMB21 bd1 fref tb1 tb1 sg13_lv_pmos w=16u l=4u ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u m=1
XMB41 bd1 bd1 vss vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XRBT2 vdd sbt2 vss rppd w=0.5u l=646.2u m=1 b=0
XMBT2 tb2 pbias sbt2 vdd sg13_lv_pmos w=4.6u l=4u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u m=1
XMB12 bo2 f2 tb2 tb2 sg13_lv_pmos w=16u l=4u ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u m=1
XMB32 bo2 bd2 vss vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMB22 bd2 fref tb2 tb2 sg13_lv_pmos w=16u l=4u ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u m=1
XMB42 bd2 bd2 vss vss sg13_lv_nmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
.ends
