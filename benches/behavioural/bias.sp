* bias, behavioural: vbn follows vctrl; icp_n carries Icp as 0.1 V per 10 uA; presets
* pull vctrl to the selected point through 1 kohm while vc_en is high.
.subckt bias vctrl vc_sel0 vc_sel1 vc_en b0 b1 b2 b3 vbn vbp icp_n icp_p vdd vss
Bn vbn vss V = V(vctrl)
Bp vbp vss V = V(vdd) - V(vctrl)
Bc icp_n vss V = 0.1375
Bcp icp_p vss V = 0.1375
Bs sel vss V = (V(vc_sel1) > V(vdd)/2) ? ((V(vc_sel0) > V(vdd)/2) ? 0.20 : 0.275) : ((V(vc_sel0) > V(vdd)/2) ? 0.425 : 0.50)
Bpre vss vctrl I = (V(vc_en) > V(vdd)/2) ? (V(sel) - V(vctrl)) / 1k : 0
.ends bias
