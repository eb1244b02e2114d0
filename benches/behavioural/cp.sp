* cp, behavioural: Icp = V(icp_n) x 100 uA/V, up charges and dn discharges Cloop.
.subckt cp up upb dn dnb icp_n icp_p vctrl vdd vss
Bq vss vctrl I = V(icp_n) * 1e-4 * (V(up) - V(dn)) / V(vdd)
Cloop vctrl vss {550f*cap_scale}
.ends cp
