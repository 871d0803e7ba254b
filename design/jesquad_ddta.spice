* jesquad DDTA: DDA followed by the bulk-driven TA
* W = Y1 - Y2 + Y3 when FB is tied to W; O sources gm*(W - VCM) into its integrating capacitor

.subckt jesquad_ddta VDD VSS VCM Y1 Y2 Y3 FB W O IB ISET
xdda VDD VSS Y1 Y2 Y3 FB W IB jesquad_dda
xta VDD VSS W VCM O ISET jesquad_ta

* ESTIMATED WIRE LOADS between the drawn leaves and beyond them; this level is not drawn, so
* they stay beside each leaf's extracted wiring
cwire_w W VSS 20f
cwire_fb FB VSS 10f
cwire_o O VSS 20f
.ends jesquad_ddta
