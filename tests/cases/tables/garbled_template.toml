# template with its N zone cut short
name = "thick12"
height = 4.44
site_width = 0.48
rail_width = 0.48
met1_tracks = 12
met1_track_pitch = 0.37
met1_track_offset = 0.185

[zones]
n_diffusion = [0.665]
p_diffusion = [2.43, 3.775]
