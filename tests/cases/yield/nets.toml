# Hand-drawn cell NETS for the yield report's cut groups, in um. Net A joins its poly to li1 through
# one licon, B through two, and C's li1 reaches two poly pieces through one licon each. Each li1
# carries its net's label. The reference netlist is NETS.spice.
boundary = [0.0, 0.0, 6.0, 6.0]
shapes = [
  ["poly", 0.5, 0.5, 1.0, 1.5], ["licon", 0.665, 0.915, 0.835, 1.085], ["li1", 0.5, 0.8, 1.0, 1.2],
  ["poly", 2.0, 0.5, 3.0, 1.5], ["licon", 2.165, 0.915, 2.335, 1.085], ["licon", 2.665, 0.915, 2.835, 1.085],
  ["li1", 2.0, 0.8, 3.0, 1.2],
  ["poly", 0.5, 3.0, 1.0, 4.0], ["licon", 0.665, 3.415, 0.835, 3.585],
  ["poly", 2.5, 3.0, 3.0, 4.0], ["licon", 2.665, 3.415, 2.835, 3.585],
  ["li1", 0.5, 3.3, 3.0, 3.7],
]
labels = [["A", 0.75, 1.0], ["B", 2.5, 1.0], ["C", 1.75, 3.5]]
