# Cruvel MIM rules

# capm.10 of the kit's rules, missing from sky130A_mr.drc: no nwell, diff, tap, poly, li or met1 edge may run
# under a MIM capacitor, so only met2 and above pass beneath one

# the cell named on the command line, or the layout's top cell
$cell ? source($input, $cell) : source($input)
report("capm.10", $report)
threads(1)

# layers
capm = polygons(89, 44)
nwell = polygons(64, 20)
diff = polygons(65, 20)
tap = polygons(65, 44)
poly = polygons(66, 20)
li = polygons(67, 20)
metal1 = polygons(68, 20)

# edges of each layer under a capm
capm.and(nwell).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle nwell")
capm.and(diff).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle diff")
capm.and(tap).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle tap")
capm.and(poly).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle poly")
capm.and(li).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle li")
capm.and(metal1).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle met1")

# count of MIM shapes, so a layout without any is seen
capm.output("capm.count", "capm shapes checked")
