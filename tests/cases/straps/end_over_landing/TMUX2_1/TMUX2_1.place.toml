# TMUX2_1 placement with a met1 end over another net's landing
#
# The select inverter, a diffusion break, the A0 inverter, the two
# transmission gates and the A1 inverter, which shares its rail landing with
# the output inverter. The n and p devices of one transmission gate lie in
# different columns: column 9 holds MN0 and MP1 (gate SN), column 7 MP0 and
# column 11 MN1 (gate S). YB lands in the P row of column 8 and the N row of
# column 10. Its strap on met1 track 1, below the N diffusion, ends in column
# 8 over the N landing of A0B, so the reader refuses it.
columns = [
  { n = "VSS", p = "VDD" },
  { n = "MNS", p = "MPS" },
  { n = "SN", p = "SN" },
  { n = "|", p = "|" },
  { n = "VSS", p = "VDD" },
  { n = "MNI0", p = "MPI0" },
  { n = "A0B", p = "A0B" },
  { p = "MP0" },
  { n = "A0B", p = "YB" },
  { n = "MN0", p = "MP1" },
  { n = "YB", p = "A1B" },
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
  { net = "A1B", layer = "li1", track = 0, first = 12, last = 12 },
  { net = "X", layer = "li1", track = 0, first = 16, last = 16 },
  { net = "YB", layer = "met1", track = 1, first = 8, last = 10 },
  { net = "YB", layer = "met1", track = 1, first = 10, last = 15 },
  { net = "A0B", layer = "met1", track = 3, first = 6, last = 8 },
  { net = "S", layer = "met1", track = 6, first = 1, last = 7 },
  { net = "S", layer = "met1", track = 6, first = 7, last = 11 },
  { net = "SN", layer = "met1", track = 8, first = 2, last = 9 },
  { net = "A1B", layer = "met1", track = 10, first = 10, last = 12 },
]
pins = { A0 = 5, A1 = 13, S = 1, X = 16 }
function = { X = "(A0 & !S) | (A1 & S)" }
