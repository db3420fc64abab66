# LU.b and wide-metal space margins of a drawn tile

threads(1)
verbose(false)

def stop(message)
  $stderr.puts "tile_rules: #{message}"
  exit 1
end

# Layout and top cell

stop("no GDS given (-rd gds=PATH)") if $gds.to_s.empty?
stop("#{$gds} does not exist") unless File.file?($gds)
stop("#{$gds} is not readable") unless File.readable?($gds)
top = $top.to_s.empty? ? File.basename($gds, ".*") : $top

begin
  source($gds, top)
rescue => error
  stop("cannot read cell #{top} of #{$gds}: #{error.message}")
end
dbu = source.layout.dbu
cell_box = source.cell_obj.dbbox
stop("cell #{top} is empty") if cell_box.empty?
figures = []

# Wells, N+ and substrate ties, derived as in the kit's deck

activ = input(1, 0)
contact = input(6, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
nwell = input(31, 0)
pwell_block = input(46, 21)
digisub = input(60, 0)

digisub_gap = digisub.not(digisub.sized(-0.001))
pwell = extent.sized(0.0).not(pwell_block).not(nwell).not(digisub_gap)
nplus = activ.not(psd.join(nsd_block)).and(pwell)
ties = activ.and(psd).and(pwell).interacting(contact)

stop("no N+ diffusion outside an n-well in #{top}") if nplus.is_empty?
stop("no contacted substrate tie in #{top}") if ties.is_empty?

# LU.b distance

# The largest distance is found by bisection on the radius of a disc swept
# around the ties. The disc is a 256-gon with its corners on the circle, so the
# figure can only come out high, by 1e-4 of itself at most. 512 sides took ten
# times as long as 128 on the tile, so we stop at 256.
def disc(radius)
  sides = 256
  points = (0...sides).map do |i|
    angle = 2.0 * Math::PI * i / sides
    RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
  end
  RBA::Polygon.new(points)
end

def covered?(nplus, ties, radius)
  nplus.not(ties.minkowski_sum(disc(radius))).is_empty?
end

nplus_region = nplus.data
ties_region = ties.data
low = 0
high = (2.0 * (cell_box.width + cell_box.height) / dbu).ceil
while high - low > 1
  middle = (low + high) / 2
  if covered?(nplus_region, ties_region, middle)
    high = middle
  else
    low = middle
  end
end

lub_rule = 20.0
lub_max = high * dbu
figures << ["lub_max_um", "%.3f" % lub_max]
figures << ["lub_rule_um", "%g" % lub_rule]
figures << ["lub_margin_um", "%.3f" % (lub_rule - lub_max)]

# Space beside wide lines

# Each tier is width, parallel run and space, a line counting as wide when it is
# wider than the width. Where a line passes both tiers, the one with the smaller
# margin is printed. TopMetal1 is left out because it has no wide-line space in
# the specification (the kit gives it only the 1.64 um of TM1.b).
lower_tiers = [[0.39, 1.0, 0.24], [10.0, 10.0, 0.6]]
metals = [
  ["metal1", 8, [[0.3, 1.0, 0.22], [10.0, 10.0, 0.6]]],
  ["metal2", 10, lower_tiers],
  ["metal3", 30, lower_tiers],
  ["metal4", 50, lower_tiers],
  ["metal5", 67, lower_tiers],
  ["topmetal2", 134, [[5.0, 50.0, 5.0]]]
]

# The search starts near the line and widens up to the whole cell, where an
# empty result means that nothing faces a wide part over a long enough run.
# A search across the whole cell at once took minutes on a dense layer.
# Shielding is off, because a wide plate's own edges would otherwise hide the
# wide plate that faces it.
def least_space(metal, wide, run, limit)
  reach = 1.0
  loop do
    pairs = metal.sep(wide, reach, projection, projection_limits(run + 0.001, nil), transparent)
    least = pairs.data.each.map { |pair| pair.distance }.min
    return least if least
    return nil if reach >= limit
    reach = [reach * 4.0, limit].min
  end
end

limit = cell_box.width + cell_box.height + 1.0

metals.each do |name, layer, tiers|
  metal = input(layer, 0)
  wide_count = 0
  worst = nil
  tiers.each_with_index do |(width, run, rule), index|
    wide = metal.sized(-width / 2).sized(width / 2)
    wide_count = wide.count if index == 0
    next if wide.is_empty?
    least = least_space(metal, wide, run, limit)
    next unless least
    space = least * dbu
    worst = [space, rule] if worst.nil? || space - rule < worst[0] - worst[1]
  end

  figures << ["wide_#{name}_count", wide_count.to_s]
  if worst
    figures << ["space_#{name}_um", "%.3f" % worst[0]]
    figures << ["space_#{name}_rule_um", "%g" % worst[1]]
    figures << ["space_#{name}_margin_um", "%.3f" % (worst[0] - worst[1])]
  else
    figures << ["space_#{name}_um", "none"]
    figures << ["space_#{name}_rule_um", "%g" % tiers[0][2]]
    figures << ["space_#{name}_margin_um", "none"]
  end
end

# Figures are printed only once every one of them has been measured. A negative
# margin is printed like any other and the run still succeeds, because the kit's
# deck in the sign-off is what judges the rules.
figures.each { |name, value| puts "#{name} = #{value}" }
