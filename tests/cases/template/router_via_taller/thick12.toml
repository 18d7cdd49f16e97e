# thick12 row template whose router via has 0.27 um of met1 in y in place of
# 0.26, so the via between two met1 straps binds at a margin of 0.05 um ahead
# of the met1 head next to a rail

name = "thick12"
height = 4.44
site_width = 0.48
rail_width = 0.48
met1_tracks = 12
met1_track_pitch = 0.37
met1_track_offset = 0.185

[zones]
n_diffusion = [0.665, 1.58]
p_diffusion = [2.43, 3.775]

[bands]
nwell = [2.10, 5.00]
hvi = [-0.45, 5.00]
hvntm = [0.48, 1.765]
psdm = [[-0.45, 0.38], [1.90, 4.06]]
nsdm = [[0.38, 1.90], [4.06, 4.82]]

[tap]
sites = 3
p_tap = [-0.205, 0.205]
n_tap = [4.235, 4.645]

[well]
# nwell reaches this far past both sides of every cell with P diffusion or
# an N tap, so a cell at a row end needs no neighbour for difftap.17 and 19
overhang = 0.33

[router]
# What the router draws on a free met1 track between two met1 straps, from the
# sky130_fd_sc_hd technology LEF (nom): the met1 of via M1M2_PR, x by y, and the
# met1 spacing below 3 um width. The router keeps the LEF's rules, not the margin.
via_met1 = [0.32, 0.27]
met1_space = 0.14
