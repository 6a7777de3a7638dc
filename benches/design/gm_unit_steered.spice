* Study variant of gm_unit: the transconductance is tuned by steering part of
* the folded current to vdd (DP, DN) instead of by the level shift, which stays
* on ib. Not a cell of the stage; see the unit transconductor note, Tuning.
.subckt gm_unit inp inn outp outn ib it vdd vss
* bias
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XMR sr ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2
XMQ pq ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XMV vbp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XPQ pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XPV vbn pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
* tuning
XMT it it vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XMU tq it vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XTP tq tq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XTD vbd tq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XBD vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
* level shift
XRSP inp gp vss sky130_fd_pr__res_high_po_0p35 l=80
XRSN inn gn vss sky130_fd_pr__res_high_po_0p35 l=80
XCFP gp inp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCFN gn inn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XSSP gp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2
XSSN gn ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2
* core, 4 fingers each, replica one finger each
XCP0 fn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XCP1 fn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XCP2 fn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XCP3 fn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XCN0 fp gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XCN1 fp gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XCN2 fp gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XCN3 fp gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XRP md gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
XRN md gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2
* sinks
XPF0 md pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XPF1 md pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XPF2 md pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XPF3 md pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
XND md md vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1
XSFP0 fp md vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1
XSFP1 fp md vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1
XSFN0 fn md vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1
XSFN1 fn md vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1
* steering cascodes
XKP outp vbn fp vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4
XDP vdd vbd fp vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4
XKN outn vbn fn vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4
XDN vdd vbd fn vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4
XKR pr vbn sr vss sky130_fd_pr__nfet_01v8 w=4 l=1
XDR vdd vbd sr vss sky130_fd_pr__nfet_01v8 w=4 l=1
* loads
XMP pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XLP lp pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=4
XLN ln pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=4
XQP outp vbp lp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
XQN outn vbp ln vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
.ends
