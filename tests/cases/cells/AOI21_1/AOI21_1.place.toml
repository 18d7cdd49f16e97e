# AOI21_1 placement
#
# Gates B, A1 and A2 in one diffusion run a row. Y joins its landings on
# met1 below the N diffusion and P1 on met1 above the P diffusion.
columns = [
  { n = "Y", p = "Y" },
  { n = "MNB", p = "MPB" },
  { n = "VSS", p = "P1" },
  { n = "MNA1", p = "MPA1" },
  { n = "NA", p = "VDD" },
  { n = "MNA2", p = "MPA2" },
  { n = "Y", p = "P1" },
]
straps = [
  { net = "Y", layer = "li1", track = 0, first = 0, last = 0 },
  { net = "Y", layer = "met1", track = 1, first = 0, last = 6 },
  { net = "P1", layer = "met1", track = 10, first = 2, last = 6 },
]
pins = { A1 = 3, A2 = 5, B = 1, Y = 0 }
function = { Y = "!((A1&A2) | B)" }
