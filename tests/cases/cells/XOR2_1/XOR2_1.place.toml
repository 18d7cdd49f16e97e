# XOR2_1 placement
#
# The AOI21 (gates NR, B, A), a diffusion break, then the NOR2 (gates A, B).
# NR runs on met1 track 3 from its gate pad to the NOR2's N landing, and
# steps down to track 2 there to reach the NOR2's shared drain: a net that
# steps one track at a column. X joins its N landings on track 1 and PA its
# P landings on track 10, and B runs on track 6, so that no other head lies
# beside another net's line.
columns = [
  { n = "X", p = "X" },
  { n = "MN5", p = "MP5" },
  { n = "VSS", p = "PA" },
  { n = "MN3", p = "MP3" },
  { n = "NA", p = "VDD" },
  { n = "MN4", p = "MP4" },
  { n = "X", p = "PA" },
  { n = "|", p = "|" },
  { n = "NR", p = "VDD" },
  { n = "MN1", p = "MP1" },
  { n = "VSS", p = "PN" },
  { n = "MN2", p = "MP2" },
  { n = "NR", p = "NR" },
]
straps = [
  { net = "X", layer = "li1", track = 0, first = 0, last = 0 },
  { net = "X", layer = "met1", track = 1, first = 0, last = 6 },
  { net = "PA", layer = "met1", track = 10, first = 2, last = 6 },
  { net = "NR", layer = "li1", track = 0, first = 12, last = 12 },
  { net = "NR", layer = "met1", track = 3, first = 1, last = 8 },
  { net = "NR", layer = "met1", track = 2, first = 8, last = 12 },
  { net = "B", layer = "met1", track = 6, first = 3, last = 11 },
  { net = "A", layer = "li1", track = 0, first = 5, last = 9 },
]
pins = { A = 5, B = 3, X = 0 }
function = { X = "A ^ B" }
