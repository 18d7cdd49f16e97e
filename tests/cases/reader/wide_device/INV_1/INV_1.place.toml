# INV_1 placement
columns = [
  { n = "VSS", p = "VDD" },
  { n = "MN", p = "MP" },
  { n = "Y", p = "Y" },
]
straps = [
  { net = "Y", layer = "li1", track = 0, first = 2, last = 2 },
]
pins = { A = 1, Y = 2 }
function = { Y = "!A" }
