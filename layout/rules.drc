# Geometry step of layout/rules.tcl: two IHP SG13G2 rules measured, not just flagged.
#   klayout -b -r layout/rules.drc -rd gds=FILE -rd top=CELL
# Layers, derivations and rule definitions follow the kit's KLayout deck
# (libs.tech/klayout/tech/drc: ihp-sg13g2.drc, rule_decks/feol/7_2_latchup.drc,
# beol/5_16_metal1.drc, beol/5_17_metaln.drc, beol/5_25_topmetal2.drc).

threads(1)
flat

$gds && $top or raise "rules.drc: give -rd gds=FILE -rd top=CELL"
source($gds, $top)

activ = input(1, 0)
psd = input(14, 0)
nsd_block = input(7, 21)
nwell = input(31, 0)
pwell_block = input(46, 21)
digisub = input(60, 0)
ind = input(27, 0)
metal1 = input(8, 0)
metaln = [input(10, 0), input(30, 0), input(50, 0), input(67, 0)]
topmetal2 = input(134, 0)

def figure(name, value)
  puts(value.is_a?(Integer) ? "#{name} = #{value}" : "#{name} = #{'%.3f' % value}")
end

# LU.b: N+ Activ in the substrate (nact_fet) against the substrate ties (ptap).
# The kit's deck only flags an N+ area that no tie grown by 20 um touches; this
# takes the largest distance from any part of N+ to the nearest tie: the tie
# region is grown by a 128-gon inscribed in a circle of radius d (so a figure
# reads at most 0.03% high) and d is bisected to 2 nm.
# No N+ at all prints 0; N+ beyond lu_search of every tie (or no tie) prints
# lu_search + 1.
lu_search = 100.0
chip = extent.sized(0.0)
pwell = chip.not(pwell_block).not(nwell).not(digisub.not(digisub.sized(-0.001)))
nactiv = activ.not(psd.join(nsd_block))
pactiv = activ.and(psd)
nact_fet = nactiv.and(pwell).data
ptap = pactiv.and(pwell).data

def grown(region, d)
  n = 128
  r = d / dbu
  disc = RBA::Polygon.new((0...n).map do |k|
    a = 2.0 * Math::PI * k / n
    RBA::Point.new((r * Math.cos(a)).round, (r * Math.sin(a)).round)
  end)
  region.minkowski_sum(disc)
end

def covered(nact, ptap, d)
  (nact - grown(ptap, d)).is_empty?
end

if nact_fet.is_empty?
  lu_b = 0.0
elsif ptap.is_empty? || !covered(nact_fet, ptap, lu_search)
  lu_b = lu_search + 1.0
else
  lo = 0.0
  hi = lu_search
  while hi - lo > 0.002
    mid = 0.5 * (lo + hi)
    covered(nact_fet, ptap, mid) ? hi = mid : lo = mid
  end
  lu_b = hi
end
figure("lu_b_max_um", lu_b)
figure("lu_b_nplus_areas", nact_fet.merged.count)

# space beside wide lines, as the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR: the wide
# part is the metal opened by half the width (so a line of exactly that width is
# not wide), its space is taken to all metal of the layer, over a parallel run of
# more than the rule's run. Each figure is the smallest space found within the
# search distance; none found (no wide line, or none with a neighbour that close)
# prints the search distance + 1.
def wide_space(metal, wide_from, width, run, search)
  wide = wide_from.sized(-0.5 * width).sized(0.5 * width)
  pairs = metal.sep(wide, search, projection_limits(run + 0.001, nil))
  d = pairs.data.each.map { |ep| ep.distance * dbu }.min
  [d || search + 1.0, wide.data.count]
end

def wide_rule(name, layers, width, run, search, wide_of = nil)
  found = layers.map { |m| wide_space(m, wide_of ? wide_of.call(m) : m, width, run, search) }
  figure("#{name}_space_um", found.map(&:first).min)
  figure("#{name}_lines", found.map(&:last).sum)
end

wide_rule("m1_wide", [metal1], 0.3, 1.0, 2.0)
wide_rule("m1_wide10", [metal1], 10.0, 10.0, 3.0)
wide_rule("mx_wide", metaln, 0.39, 1.0, 2.0)
wide_rule("mx_wide10", metaln, 10.0, 10.0, 3.0)
wide_rule("tm2_wide", [topmetal2], 5.0, 50.0, 20.0, ->(m) { m.not(ind) })
