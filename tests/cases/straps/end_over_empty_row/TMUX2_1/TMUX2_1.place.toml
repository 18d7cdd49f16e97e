# TMUX2_1 placement with a met1 end across an empty row
#
# The select inverter, a diffusion break, the A0 inverter, the p devices of
# both transmission gates, their n devices, and the A1 inverter, which shares
# its rail landing with the output inverter. YB lands in the P row of column
# 8 and the N row of column 13. Its strap on met1 track 1, below the N
# diffusion, ends in column 8, whose N row is empty, and reaches the P
# landing across it.
columns = [
  { n = "VSS", p = "VDD" },
  { n = "MNS", p = "MPS" },
  { n = "SN", p = "SN" },
  { n = "|", p = "|" },
  { n = "VSS", p = "VDD" },
  { n = "MNI0", p = "MPI0" },
  { n = "A0B", p = "A0B" },
  { p = "MP0" },
  { p = "YB" },
  { p = "MP1" },
  { p = "A1B" },
  { n = "A0B" },
  { n = "MN0" },
  { n = "YB" },
  { n = "MN1" },
  { n = "A1B", p = "A1B" },
  { n = "MNI1", p = "MPI1" },
  { n = "VSS", p = "VDD" },
  { n = "MNO", p = "MPO" },
  { n = "X", p = "X" },
]
straps = [
  { net = "SN", layer = "li1", track = 0, first = 2, last = 2 },
  { net = "A0B", layer = "li1", track = 0, first = 6, last = 6 },
  { net = "A1B", layer = "li1", track = 0, first = 15, last = 15 },
  { net = "X", layer = "li1", track = 0, first = 19, last = 19 },
  { net = "YB", layer = "met1", track = 1, first = 8, last = 13 },
  { net = "YB", layer = "met1", track = 1, first = 13, last = 18 },
  { net = "A0B", layer = "met1", track = 3, first = 6, last = 11 },
  { net = "S", layer = "met1", track = 6, first = 1, last = 7 },
  { net = "S", layer = "met1", track = 6, first = 7, last = 14 },
  { net = "SN", layer = "met1", track = 8, first = 2, last = 9 },
  { net = "SN", layer = "met1", track = 8, first = 9, last = 12 },
  { net = "A1B", layer = "met1", track = 10, first = 10, last = 15 },
]
pins = { A0 = 5, A1 = 16, S = 1, X = 19 }
function = { X = "(A0 & !S) | (A1 & S)" }
