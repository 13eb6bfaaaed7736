# Via lost in GDS output off the 5 nm grid

In the first complete drawing, LVS found every device of one row of CMFB switches (bank B, PMOS) unconnected: gates, bodies and most terminals. Magic's own database held the via2 that joins the row's VDD bar to its trunk, and Magic's DRC reported a via2 sliver 5 nm tall beside it. The GDS held no cut there.

The bar heights came from tile half-heights that end in 2.5 nm, so the via2 square was painted at 219.6325 um and its edges rounded to different grid points. The via region was then one unit taller than 0.28 um on one side, and Magic wrote no cut for it.

Every row height, tile centre and bar position in layout/amp.tcl is now rounded to 10 nm, so that every edge derived from them falls on the 5 nm grid. Metal 1 stubs also overlap the device terminals by 0.1 um instead of ending on their edges, which a 5 nm gap had left open in the PMOS bias row in the same run.
