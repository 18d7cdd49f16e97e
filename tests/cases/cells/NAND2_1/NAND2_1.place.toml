# NAND2_1 placement
#
# N1 joins the N stack in one diffusion run with no contact. Y reaches the
# left P landing on met1 above the P diffusion.
columns = [
  { n = "VSS", p = "Y" },
  { n = "MNA", p = "MPA" },
  { n = "N1", p = "VDD" },
  { n = "MNB", p = "MPB" },
  { n = "Y", p = "Y" },
]
straps = [
  { net = "Y", layer = "li1", track = 0, first = 4, last = 4 },
  { net = "Y", layer = "met1", track = 10, first = 0, last = 4 },
]
pins = { A = 1, B = 3, Y = 4 }
function = { Y = "!(A&B)" }
