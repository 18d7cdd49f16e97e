# OAI21_1 placement
#
# Gates B, A, A and C in the N row, one diffusion run with NB and NC
# uncontacted between the stack devices. The P row leaves the second A
# column empty. li1 joins the Y landings of columns 4 and 6, and P1 and A
# each run on met1.
columns = [
  { n = "VSS", p = "P1" },
  { n = "MNB", p = "MPB" },
  { n = "NB", p = "VDD" },
  { n = "MNA1", p = "MPA" },
  { n = "Y", p = "Y" },
  { n = "MNA2" },
  { n = "NC", p = "Y" },
  { n = "MNC", p = "MPC" },
  { n = "VSS", p = "P1" },
]
straps = [
  { net = "Y", layer = "li1", track = 0, first = 4, last = 6 },
  { net = "A", layer = "met1", track = 6, first = 3, last = 5 },
  { net = "P1", layer = "met1", track = 10, first = 0, last = 8 },
]
pins = { A = 3, B = 1, C = 7, Y = 4 }
function = { Y = "!(A&(B|C))" }
