# Behavioural blocks

Stand-ins with the ports of the transistor blocks (spice/README.md), used only to close
the loop before the transistors and to swap the blocks in one at a time
(`python3 benches/loop.py --behavioural dl_stage,bias,...`). No sign-off row uses them.
They hold ideal sources (B, XSPICE A) by design; they never stand in the IP's deck.

Figures chosen for them (not measured on transistors): a starved inverter modelled as a
current I(vctrl) = 380 uA x (vctrl - 0.1 V) / (1 + 0.1 k) into 10 fF, so the line (16
inverters) is 1.0 ns at vctrl = 0.35 V in band k = 7, with K_DL = 4 ns/V there; the
charge pump's Icp = 13.75 uA into 500 fF gives beta = K_DL Icp / Cloop = 0.11,
18 MHz at 1 GHz.
