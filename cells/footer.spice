* ------------------------------------------------------------------------------
* footer.spice                   1000 um footer switch, schematic only
* ------------------------------------------------------------------------------

.subckt footer vvss vgate vss

* 200 fingers of 5 um with shared drains: 100 drain strips and 101 source strips of 0.48 um each,
* so ad = 100 * 5 * 0.48 and the drain perimeter counts only the strip ends
xm1 vvss vgate vss vss sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200
+ ad=240 as=242.4 pd=96 ps=106.96

.ends footer
