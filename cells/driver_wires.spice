* ------------------------------------------------------------------------------
* driver_wires.spice             estimated wire loads of the driver
* ------------------------------------------------------------------------------

* output, routed to the footer gate strap
cwvgate  vgate  vss  40f

* stack
cwpg1    pg1    vss  10f
cwpg2    pg2    vss  10f
cwp1     p1     vss  4f
cwp2     p2     vss  6f
cwa      a      vss  2f
cwb      b      vss  1f
cwclampg clampg vss  2f

* logic
cwsleep  sleep  vss  3f
cwsleepb sleepb vss  1f
cwslp    slp    vss  2f
cwsd1    sd1    vss  1f
cwsd2    sd2    vss  1f
cwsd3    sd3    vss  1f
cwsleepd sleepd vss  1f
cwpgb    pgb    vss  2f
cwpgm    pgm    vss  0.5f
cwclb    clb    vss  1f
cwclm    clm    vss  0.5f
cwcls    cls    vss  0.5f
cwpu1    pu1    vss  0.5f
cwpu2    pu2    vss  0.5f
cwp2lo   p2lo   vss  1f
cwqb     qb     vss  2f
cwqm     qm     vss  0.5f
cwnegb   negb   vss  2f
cwnegi   negi   vss  2f
cwngm    ngm    vss  0.5f
cwnegbd  negbd  vss  1f
cwgndb   gndb   vss  2f
cwgndi   gndi   vss  2f
cwgdm    gdm    vss  0.5f
cwgndbd  gndbd  vss  1f

* level shifters, referred to vneg
cwlasa   lasa   vneg 1f
cwlasb   lasb   vneg 1f
cwlna    lna    vneg 1.5f
cwlnb    lnb    vneg 1.5f
cwneg    neg    vneg 3f
cwlbsa   lbsa   vneg 1f
cwlbsb   lbsb   vneg 1f
cwgsw    gsw    vneg 2f
cwgswn   gswn   vneg 1.5f
