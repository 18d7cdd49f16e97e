# INV_1 placement without the Y strap
columns = [
  { n = "VSS", p = "VDD" },
  { n = "MN", p = "MP" },
  { n = "Y", p = "Y" },
]
straps = [
]
pins = { A = 1, Y = 2 }
function = { Y = "!A" }
