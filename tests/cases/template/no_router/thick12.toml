# thick12 row template with no [router] section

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

