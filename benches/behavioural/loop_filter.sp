* stand-in: R + C1 series and C2 shunt, ideal hold switch to vhold
.subckt loop_filter vctrl lf_hold vhold vss params: r=2k c1=10p c2=0.5p
R1 vctrl nz {r}
C1 nz vss {c1}
C2 vctrl vss {c2}
S1 vctrl vhold lf_hold vss swh
.model swh sw vt=0.35 vh=0 ron=100 roff=1e12
.ends loop_filter
