# INV_1 placement, Y strap on track 9
columns = [
  { n = "VSS", p = "VDD" },
  { n = "MN", p = "MP" },
  { n = "Y", p = "Y" },
]
straps = [
  { net = "Y", layer = "li1", track = 9, first = 2, last = 2 },
]
pins = { A = 1, Y = 2 }
function = { Y = "!A" }
