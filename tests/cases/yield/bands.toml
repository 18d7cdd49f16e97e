# Hand-drawn layouts for the yield report's margin band, in um, measured at a margin of 0.03 um.
# Each case is one cell with its boundary from (0, 0) to (6, 6) unless it gives its own, and the
# report sees it amid mirrored copies of itself. An expected entry is [rule, value, under the kit
# minimum]; a case with no entry expects none.

# li.1: kit 0.17, band to 0.20

[[case]]
name = "li1 width one step under the kit minimum"
shapes = [["li1", 2.0, 2.0, 2.165, 3.0]]
expect = [["li.1", 0.165, true]]

[[case]]
name = "li1 width at the kit minimum"
shapes = [["li1", 2.0, 2.0, 2.17, 3.0]]
expect = [["li.1", 0.17, false]]

[[case]]
name = "li1 width one step under the kit minimum plus margin"
shapes = [["li1", 2.0, 2.0, 2.195, 3.0]]
expect = [["li.1", 0.195, false]]

[[case]]
name = "li1 width at the kit minimum plus margin"
shapes = [["li1", 2.0, 2.0, 2.2, 3.0]]
expect = []

# li.3: kit 0.17, band to 0.20

[[case]]
name = "li1 spacing one step under the kit minimum"
shapes = [["li1", 2.0, 2.0, 2.3, 3.0], ["li1", 2.465, 2.0, 2.765, 3.0]]
expect = [["li.3", 0.165, true]]

[[case]]
name = "li1 spacing at the kit minimum"
shapes = [["li1", 2.0, 2.0, 2.3, 3.0], ["li1", 2.47, 2.0, 2.77, 3.0]]
expect = [["li.3", 0.17, false]]

[[case]]
name = "li1 spacing one step under the kit minimum plus margin"
shapes = [["li1", 2.0, 2.0, 2.3, 3.0], ["li1", 2.495, 2.0, 2.795, 3.0]]
expect = [["li.3", 0.195, false]]

[[case]]
name = "li1 spacing at the kit minimum plus margin"
shapes = [["li1", 2.0, 2.0, 2.3, 3.0], ["li1", 2.5, 2.0, 2.8, 3.0]]
expect = []

# difftap.18, two layers: N diffusion to nwell, kit 0.43, band to 0.46

[[case]]
name = "N diffusion to nwell one step under the kit minimum"
shapes = [["diff", 1.0, 1.0, 2.0, 2.0], ["hvi", 0.5, 0.5, 2.5, 2.5], ["nsdm", 0.5, 0.5, 2.5, 2.5],
          ["nwell", 2.425, 0.5, 4.5, 2.5]]
expect = [["difftap.18", 0.425, true]]

[[case]]
name = "N diffusion to nwell at the kit minimum"
shapes = [["diff", 1.0, 1.0, 2.0, 2.0], ["hvi", 0.5, 0.5, 2.5, 2.5], ["nsdm", 0.5, 0.5, 2.5, 2.5],
          ["nwell", 2.43, 0.5, 4.5, 2.5]]
expect = [["difftap.18", 0.43, false]]

[[case]]
name = "N diffusion to nwell one step under the kit minimum plus margin"
shapes = [["diff", 1.0, 1.0, 2.0, 2.0], ["hvi", 0.5, 0.5, 2.5, 2.5], ["nsdm", 0.5, 0.5, 2.5, 2.5],
          ["nwell", 2.455, 0.5, 4.5, 2.5]]
expect = [["difftap.18", 0.455, false]]

[[case]]
name = "N diffusion to nwell at the kit minimum plus margin"
shapes = [["diff", 1.0, 1.0, 2.0, 2.0], ["hvi", 0.5, 0.5, 2.5, 2.5], ["nsdm", 0.5, 0.5, 2.5, 2.5],
          ["nwell", 2.46, 0.5, 4.5, 2.5]]
expect = []

[[case]]
name = "P diffusion beside nwell, which difftap.18 leaves alone"
shapes = [["diff", 1.0, 1.0, 2.0, 2.0], ["hvi", 0.5, 0.5, 2.5, 2.5], ["psdm", 0.5, 0.5, 2.5, 2.5],
          ["nwell", 2.3, 0.5, 4.5, 2.5]]
expect = []

# poly.4: field poly to source and drain

[[case]]
name = "gate corners, where poly meets diffusion"
shapes = [["diff", 1.0, 1.0, 3.0, 2.0], ["hvi", 0.5, 0.5, 3.5, 2.5], ["nsdm", 0.5, 0.5, 3.5, 2.5],
          ["poly", 1.75, 0.8, 2.25, 2.2]]
expect = []

[[case]]
name = "field poly one step under the kit minimum plus margin from a drain"
shapes = [["diff", 1.0, 1.0, 3.0, 2.0], ["hvi", 0.5, 0.5, 4.5, 2.5], ["nsdm", 0.5, 0.5, 4.5, 2.5],
          ["poly", 1.75, 0.8, 2.25, 2.2], ["poly", 3.1, 0.8, 3.6, 2.2]]
expect = [["poly.4", 0.1, false]]

# the cell's sides: half a spacing each, so that mirrored neighbours keep the whole rule

[[case]]
name = "li1 under half of li.3 with margin from the left side"
shapes = [["li1", 0.095, 2.0, 0.5, 3.0]]
expect = [["li.3", 0.19, false]]

[[case]]
name = "li1 at half of li.3 with margin from the left side"
shapes = [["li1", 0.1, 2.0, 0.5, 3.0]]
expect = []

[[case]]
name = "nwell of a fill cell, narrower than nwell.1 but continued by its neighbours"
boundary = [0.0, 0.0, 0.48, 4.44]
shapes = [["nwell", 0.0, 2.2, 0.48, 4.8]]
expect = []

# hvntm.2: kit 0.70, band to 0.73

[[case]]
name = "hvntm spacing one step under the kit minimum"
shapes = [["hvntm", 1.0, 2.0, 2.0, 3.0], ["hvntm", 2.695, 2.0, 3.5, 3.0]]
expect = [["hvntm.2", 0.695, true]]

[[case]]
name = "hvntm spacing one step under the kit minimum plus margin"
shapes = [["hvntm", 1.0, 2.0, 2.0, 3.0], ["hvntm", 2.725, 2.0, 3.5, 3.0]]
expect = [["hvntm.2", 0.725, false]]

[[case]]
name = "hvntm spacing at the kit minimum plus margin"
shapes = [["hvntm", 1.0, 2.0, 2.0, 3.0], ["hvntm", 2.73, 2.0, 3.5, 3.0]]
expect = []
