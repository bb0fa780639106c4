# ==============================================================================
# ring_stage_tt.toml    ring node of the sized cell at tt
# ==============================================================================
# Values of lewtau.ring.RingStage.from_stage on lewtau.sizing.predict at tt,
# 27 C, 1.8 V for the sized delay cell with the MiM of 7.79 um square,
# rounded to five figures.

gm         = 274.01e-6
gds        = 3.6645e-6
r_load     = 11424.0
r_xhigh    = 3654.3
c_node     = 140.35e-15
c_gd       = 0.95606e-15
c_dg       = 2.8844e-15
c_junction = 0.74646e-15
