# LSDN generator

require_relative 'estuary'

module Estuary
  # Two inverters. The first, on VDDH, has its NMOS in the lower row and its PMOS in the 3.3 V
  # well, one poly line through both. The second has its NMOS in the lower row and its hv PMOS
  # in the right band, where it spans the VDD rail.
  def self.lsdn(cell, sizes)
    t = template
    d = Drawing.new(cell)
    rows = t['rows']
    band, well = t['nwell_1v2'], t['nwell_3v3']
    g = guides
    vdd_y, rail_top, vdd_bottom = g.vdd_y, g.rail_top, g.vdd_bottom
    low, n_top, p_low, above_low, below_n_top = g.low, g.n_top, g.p_low, g.above_low, g.below_n_top
    band_left = snap(band['tie_width'] + band['overhang'])

    # first inverter's PMOS, drain on the left, the well tie beside its source
    p_x = snap(band_left + well['spacing'] + NW_OVER_HV_PACTIV)
    first_p = Chain.new(d, p_x, rows['p_y0'], sizes['first_p_w'], 0.45, %w[AN A VDDH])
    raise "#{cell}: first_p_w is taller than the upper row" if first_p.y1 > rows['p_y1'] + 1e-6
    an_high = first_p.strap('AN', p_low - WIRE / 2)
    first_p.strap('VDDH')
    tie_x0 = snap(first_p.x1 + ACTIV_SPACE)
    tie = d.box('Activ', tie_x0, rows['p_y0'], tie_x0 + t['well_tie']['width'], rows['p_y0'] + t['well_tie']['height'])
    tie_cut = contact_column(d, tie.cx, tie.y0 + CONT_IN_ACTIV, tie.y1 - CONT_IN_ACTIV).first
    vddh_x = first_p.diffusion('VDDH')[:x]
    vddh_y = tie_cut.cy
    wire(d, vddh_x - STRAP / 2, tie.cx + CONT / 2 + M1_END, vddh_y)
    d.box('pSD', first_p.x0 - PSD_OVER_PACTIV, first_p.y0 - PSD_OVER_HV_GATE, first_p.x1 + PSD_OVER_PACTIV,
          first_p.y1 + PSD_OVER_HV_GATE)
    well_x1 = snap(tie.x1 + NW_OVER_HV_PACTIV)

    # lower row: first inverter's NMOS under its PMOS, then the second inverter's NMOS
    first_n_y0 = lifted(rows['n_y0'], above_low - CONT_IN_ACTIV, rows['n_y1'], sizes['first_n_w'])
    first_n = Chain.new(d, p_x, first_n_y0, sizes['first_n_w'], 0.45, %w[AN A VSS],
                        contacts: { 0 => [above_low, below_n_top], 1 => [nil, below_n_top] })
    second_n = Chain.new(d, snap(first_n.x1 + ACTIV_SPACE), rows['n_y0'], sizes['second_n_w'], 0.45, %w[VSS AN Y],
                         contacts: { 0 => [nil, below_n_top] })
    [first_n, second_n].each do |chain|
      raise "#{cell}: a lower-row width is taller than the row" if chain.y1 > rows['n_y1'] + 1e-6
      chain.strap('VSS', rail_top - 0.01)
    end
    poly_link(d, first_n, first_p, 'A')
    a_pad = gate_contact(d, first_n, 'A', -1, level: low - CONT / 2)
    a_wire = wire(d, snap(a_pad.x0 - 0.12), a_pad.x1, low)
    an_low = first_n.strap('AN')
    an_pad = gate_contact(d, second_n, 'AN', 1, level: n_top - CONT / 2)
    d.box('Metal1', an_low.x0, an_low.y1 - 0.01, an_low.x1, n_top)
    wire(d, an_low.x0, an_pad.x1, n_top)
    y_low = second_n.strap('Y')

    # second inverter's PMOS in the right band, across the VDD rail
    n_right = snap(second_n.x1 + NW_TO_HV_NACTIV + NW_OVER_HV_PACTIV)
    py_x = snap([n_right, well_x1 + well['spacing'] + NW_OVER_HV_PACTIV].max)
    py_y0 = snap(band['y0'] + NW_OVER_HV_PACTIV)
    py_top = p_low - CONT / 2 - POLYCONT_TO_ACTIV
    raise "#{cell}: second_p_w reaches the gate wire above it" if py_y0 + sizes['second_p_w'] > py_top + 1e-6
    below_rail = vdd_bottom - M1_SPACE - M1_END
    second_p = Chain.new(d, py_x, py_y0, sizes['second_p_w'], 0.45, %w[Y AN VDD],
                         contacts: { 0 => [nil, below_rail] })
    second_p.strap('VDD', nil, vdd_y)
    y_high = second_p.strap('Y', y_low.y1 - WIRE)
    py_pad = gate_contact(d, second_p, 'AN', 1, level: p_low - CONT / 2)
    wire(d, an_high.x0, py_pad.x1, p_low)
    wire(d, y_low.x0, y_high.x1, y_low.y1 - WIRE / 2)
    d.box('pSD', second_p.x0 - PSD_OVER_PACTIV, second_p.y0 - PSD_OVER_HV_GATE, second_p.x1 + PSD_OVER_PACTIV,
          second_p.y1 + PSD_OVER_HV_GATE)

    # AN jumper over the VDD rail, straight up
    an_x = first_n.diffusion('AN')[:x]
    an_via = snap(n_top - 0.6)
    via(d, an_x, an_via)
    via(d, an_x, snap(rows['p_y0'] + 0.2))
    metal2_path(d, [[an_x, an_via], [an_x, rows['p_y0'] + 0.2]])

    # VDDH from the track down to the source and tie
    track = t['vddh_track']
    via(d, vddh_x, vddh_y)
    metal2_path(d, [[vddh_x, vddh_y], [vddh_x, track['y']]])

    # frame
    oxide = t['thick_oxide']
    band_right_edge = snap(second_p.x0 - NW_OVER_HV_PACTIV)
    sites = ((second_p.x1 + TGO_OVER_ACTIV + oxide['edge_clearance']) / t['site']['width'] - 1e-6).ceil
    width = snap(sites * t['site']['width'])
    Frame.new(d, sites, band_left: band_left, band_right: snap(width - band_right_edge))
    d.box('NWell', snap(p_x - NW_OVER_HV_PACTIV), snap(rows['p_y0'] - NW_OVER_HV_PACTIV), well_x1,
          snap([first_p.y1, tie.y1].max + NW_OVER_HV_PACTIV))
    d.box('Metal2', 0, track['y'] - track['width'] / 2, width, track['y'] + track['width'] / 2)
    d.box('ThickGateOx', oxide['edge_clearance'], oxide['y0'], width - oxide['edge_clearance'], oxide['y1'])

    # labels
    d.label('Metal1.text', 'A', a_wire.cx, low)
    d.label('Metal1.text', 'Y', y_low.cx, y_low.cy)
    d.label('Metal1.text', 'VDD', width / 2, vdd_y)
    t['rails']['vss_y'].each { |y| d.label('Metal1.text', 'VSS', width / 2, y) }
    d.label('Metal2.text', 'VDDH', width / 2, track['y'])
    d
  end
end

Estuary.main(:lsdn)
