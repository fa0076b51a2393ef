* ------------------------------------------------------------------------------
* comparator_wires.spice         estimated wire loads of the comparator
* ------------------------------------------------------------------------------

* Plain C elements stand in for the wiring until the block is drawn, then this file is dropped.
* Each sits from its net to vss, and the two inputs carry equal loads.

* sampling network
cw_top       top       vss  3f
cw_dtop      dtop      vss  3f
cw_bottom    bottom    vss  22f    $ met3 bottom plate over substrate
cw_dbottom   dbottom   vss  22f    $ met3 bottom plate over substrate
cw_sn        sn        vss  3f
cw_snb       snb       vss  3f

* StrongARM
cw_tail      tail      vss  2f
cw_pfly      pfly      vss  1.5f
cw_pdummy    pdummy    vss  1.5f
cw_outfly    outfly    vss  2f
cw_outdummy  outdummy  vss  2f
cw_strobe_b  strobe_b  vss  2f

* output latch
cw_set_b     set_b     vss  1f
cw_reset_b   reset_b   vss  1f
cw_hold      hold      vss  1f
cw_hold_b    hold_b    vss  1f
cw_flag      flag      vss  3f
