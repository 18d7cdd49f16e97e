# NAND2_1 placement with a met1 end over an uncontacted landing
#
# The P pair shares its output landing in column 2, over N1, which joins the
# N stack in one diffusion run and takes no contact. Y runs on met1 track 1,
# below the N diffusion, from that P landing to the N landing in column 4.
columns = [
  { n = "VSS", p = "VDD" },
  { n = "MNA", p = "MPA" },
  { n = "N1", p = "Y" },
  { n = "MNB", p = "MPB" },
  { n = "Y", p = "VDD" },
]
straps = [
  { net = "Y", layer = "met1", track = 1, first = 2, last = 4 },
]
pins = { A = 1, B = 3, Y = 4 }
function = { Y = "!(A&B)" }
