# XOR3_1 placement as it was before the margin sweep, kept as a reader case
#
# Its met1 heads sit beside lines of other nets on the next track (B on track 4
# in column 3 beside NR1 on track 3, A on track 5 beside B and AXB), which
# keep m1.2 only up to a margin of 0.03 um.
#
# Each stage is an AOI21 (gates NR, B, A) then a NOR2 (gates A, B), with a
# diffusion break between them and between the stages. met1 track 1 joins
# the N landings of one net below the N diffusion, track 10 the P landings
# above the P diffusion, and tracks 3 to 6 join gate pads over the channel.
columns = [
  { n = "AXB", p = "AXB" },
  { n = "MN5", p = "MP5" },
  { n = "VSS", p = "PA1" },
  { n = "MN3", p = "MP3" },
  { n = "NA1", p = "VDD" },
  { n = "MN4", p = "MP4" },
  { n = "AXB", p = "PA1" },
  { n = "|", p = "|" },
  { n = "NR1", p = "VDD" },
  { n = "MN1", p = "MP1" },
  { n = "VSS", p = "PN1" },
  { n = "MN2", p = "MP2" },
  { n = "NR1", p = "NR1" },
  { n = "|", p = "|" },
  { n = "X", p = "X" },
  { n = "MN10", p = "MP10" },
  { n = "VSS", p = "PA2" },
  { n = "MN8", p = "MP8" },
  { n = "NA2", p = "VDD" },
  { n = "MN9", p = "MP9" },
  { n = "X", p = "PA2" },
  { n = "|", p = "|" },
  { n = "NR2", p = "VDD" },
  { n = "MN6", p = "MP6" },
  { n = "VSS", p = "PN2" },
  { n = "MN7", p = "MP7" },
  { n = "NR2", p = "NR2" },
]
straps = [
  # first stage
  { net = "AXB", layer = "li1", track = 0, first = 0, last = 0 },
  { net = "AXB", layer = "met1", track = 1, first = 0, last = 6 },
  { net = "PA1", layer = "met1", track = 10, first = 2, last = 6 },
  { net = "NR1", layer = "li1", track = 0, first = 12, last = 12 },
  { net = "NR1", layer = "met1", track = 1, first = 8, last = 12 },
  { net = "NR1", layer = "met1", track = 3, first = 1, last = 8 },
  { net = "B", layer = "met1", track = 4, first = 3, last = 11 },
  { net = "A", layer = "met1", track = 5, first = 5, last = 9 },
  # inner node to the second stage
  { net = "AXB", layer = "met1", track = 6, first = 0, last = 19 },
  { net = "AXB", layer = "met1", track = 6, first = 19, last = 23 },
  # second stage
  { net = "X", layer = "li1", track = 0, first = 14, last = 14 },
  { net = "X", layer = "met1", track = 1, first = 14, last = 20 },
  { net = "PA2", layer = "met1", track = 10, first = 16, last = 20 },
  { net = "NR2", layer = "li1", track = 0, first = 26, last = 26 },
  { net = "NR2", layer = "met1", track = 1, first = 22, last = 26 },
  { net = "NR2", layer = "met1", track = 3, first = 15, last = 22 },
  { net = "C", layer = "met1", track = 5, first = 17, last = 25 },
]
pins = { A = 5, B = 3, C = 17, X = 14 }
function = { X = "A ^ B ^ C" }
