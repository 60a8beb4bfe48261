* hulrc_ota_bias as planned, a schematic leaf beside the drawn core
.subckt hulrc_ota_bias vdd vss pbias nsink pcas fref
XRPB1 vdd spb1 vss rhigh w=0.5u l=44.1u m=1 b=0
XMPB1 pbias pbias spb1 vdd sg13_lv_pmos w=12.8u l=4u ng=2 ad=4.35p as=4.35p pd=27u ps=27u m=1
XMNB2 pbias nbias snb2 vss sg13_lv_nmos w=16u l=4u ng=2 ad=5.44p as=5.44p pd=33.4u ps=33.4u m=1
XRB snb2 vss vss rppd w=0.5u l=230.8u m=1 b=0
XRPB2 vdd spb2 vss rhigh w=0.5u l=44.1u m=1 b=0
XMPB2 nbias pbias spb2 vdd sg13_lv_pmos w=12.8u l=4u ng=2 ad=4.35p as=4.35p pd=27u ps=27u m=1
XMNB1 nbias nbias vss vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMS1 st vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMS2 st nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMS3 pbias st vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XRPB3 vdd spb3 vss rppd w=0.5u l=115.4u m=1 b=0
XMPB3 nsink pbias spb3 vdd sg13_lv_pmos w=25.6u l=4u ng=4 ad=6.53p as=6.53p pd=40.4u ps=40.4u m=1
XMNS nsink nsink sns vss sg13_lv_nmos w=46.92u l=6u ng=4 ad=12p as=12p pd=72.4u ps=72.4u m=1
XRNS sns vss vss rppd w=0.5u l=98.4u m=1 b=0
XRPB4 vdd spb4 vss rhigh w=0.5u l=88.2u m=1 b=0
XMPB4 fref pbias spb4 vdd sg13_lv_pmos w=6.4u l=4u ng=1 ad=2.18p as=2.18p pd=13.5u ps=13.5u m=1
XRF1 fref fmid vss rppd w=0.5u l=430.8u m=1 b=0
XRF2 fmid vss vss rhigh w=0.5u l=82.4u m=1 b=0
XRPCB vdd spcb vss rppd w=0.5u l=1038u m=1 b=0
XMPCB pcas pcas spcb vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMNB3 pcas nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMS4 vdd st nsink vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
.ends
