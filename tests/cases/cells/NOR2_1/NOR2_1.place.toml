# NOR2_1 placement
#
# P1 joins the P stack in one diffusion run with no contact. Y reaches the
# left N landing on met1 below the N diffusion.
columns = [
  { n = "Y", p = "VDD" },
  { n = "MNA", p = "MPA" },
  { n = "VSS", p = "P1" },
  { n = "MNB", p = "MPB" },
  { n = "Y", p = "Y" },
]
straps = [
  { net = "Y", layer = "li1", track = 0, first = 4, last = 4 },
  { net = "Y", layer = "met1", track = 1, first = 0, last = 4 },
]
pins = { A = 1, B = 3, Y = 4 }
function = { Y = "!(A|B)" }
