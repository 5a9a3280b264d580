# LSUP generator

require_relative 'estuary'

module Estuary
  # Cross-coupled shifter. The thin input inverter stands in the left band, the input pair
  # and the output NMOS in the lower row, the loads and the output PMOS in the 3.3 V well.
  def self.lsup(cell, sizes)
    t = template
    d = Drawing.new(cell)
    rows, levels = t['rows'], t['levels']
    band, well = t['nwell_1v2'], t['nwell_3v3']
    g = guides
    vdd_y, rail_top, vdd_bottom = g.vdd_y, g.rail_top, g.vdd_bottom
    low, n_top, p_low, above_low, below_n_top = g.low, g.n_top, g.p_low, g.above_low, g.below_n_top

    # the well tie sits above the loads
    load_top = rows['p_y0'] + sizes['load_p_w']
    tie_y0 = snap(load_top + PSD_OVER_HV_GATE + 0.03)
    tie_y1 = tie_y0 + t['well_tie']['height']
    # the X wire runs above the tallest PMOS and clears the tie's Metal1 and via
    tie_metal_top = tie_y1 - CONT_IN_ACTIV + M1_END
    p_top = snap([[rows['p_y0'] + sizes['out_p_w'], load_top].max + POLYCONT_TO_ACTIV + CONT / 2,
                  tie_metal_top + M1_SPACE + WIRE / 2].max)
    raise "#{cell}: out_p_w is taller than the upper row" if rows['p_y0'] + sizes['out_p_w'] > rows['p_y1'] + 1e-6
    raise "#{cell}: load_p_w leaves no room for the well tie" if tie_y1 > rows['p_y1'] + 1e-6
    below_p_top = p_top - WIRE / 2 - M1_SPACE - M1_END

    # input inverter, thin oxide, sources on the left
    inv = t['input_inverter']
    inv_n_y0 = lifted(rows['n_y0'], above_low - CONT_IN_ACTIV, band['y0'] - NW_TO_NACTIV, sizes['inv_n_w'])
    inv_n = Chain.new(d, inv['x0'], inv_n_y0, sizes['inv_n_w'], 0.13, %w[VSS A AN],
                      contacts: { 1 => [above_low, nil] })
    inv_p = Chain.new(d, inv['x0'], inv['p_y1'] - sizes['inv_p_w'], sizes['inv_p_w'], 0.13, %w[VDD A AN])
    raise "#{cell}: inv_n_w reaches the band" if inv_n.y1 > band['y0'] - NW_TO_NACTIV + 1e-6
    raise "#{cell}: inv_p_w reaches out of the band" if inv_p.y0 < band['y0'] + NW_OVER_PACTIV - 1e-6
    poly_link(d, inv_n, inv_p, 'A')
    inv_n.strap('VSS', rail_top - 0.01)
    inv_p.strap('VDD', nil, vdd_bottom + 0.01)
    an_strap = inv_n.strap('AN', nil, n_top + WIRE / 2)
    inv_p.strap('AN', grow: :down)
    a_head = gate_contact(d, inv_n, 'A', -1, level: low - CONT / 2,
                          centre_x: inv_n.diffusion('VSS')[:x] + STRAP / 2 + M1_SPACE + M1_END + CONT / 2)
    # pSD runs past the edge as the kit's does, so it merges with a neighbour's
    d.box('pSD', -t['psd']['overhang'], inv_p.y0 - PSD_OVER_GATE, inv_p.x1 + PSD_OVER_PACTIV, inv_p.y1 + PSD_OVER_GATE)
    band_left = snap(inv_p.x1 + NW_OVER_PACTIV)

    # input pair, drains outside, shared source
    n_x = snap([band_left + NW_TO_HV_NACTIV, inv_n.x1 + TGO_TO_ACTIV + TGO_OVER_ACTIV].max)
    pair_y0 = lifted(rows['n_y0'], above_low - CONT_IN_ACTIV, rows['n_y1'], sizes['in_n_w'])
    pair = Chain.new(d, n_x, pair_y0, sizes['in_n_w'], 0.45, %w[X A VSS AN XB],
                     contacts: { 0 => [above_low, below_n_top], 1 => [nil, below_n_top], 2 => [nil, below_n_top] })
    raise "#{cell}: in_n_w is taller than the lower row" if pair.y1 > rows['n_y1'] + 1e-6
    a_pad = gate_contact(d, pair, 'A', -1, level: low - CONT / 2)
    wire(d, a_head.x0, a_pad.x1, low)
    an_pad = gate_contact(d, pair, 'AN', 1, level: n_top - CONT / 2)
    wire(d, an_strap.x0, an_pad.x1, n_top)
    pair.strap('VSS', rail_top - 0.01)
    x_low = pair.strap('X')
    xb_low = pair.strap('XB')

    # loads, P1 on the left, the well tie above P2's drain
    p_x = snap(band_left + well['spacing'] + NW_OVER_HV_PACTIV)
    loads = Chain.new(d, p_x, rows['p_y0'], sizes['load_p_w'], sizes['load_p_l'], %w[X XB VDDH X XB])
    p1_pad = gate_contact(d, loads, 'XB', -1, level: p_low - CONT / 2)
    xb_strap = loads.strap('XB', p_low - WIRE / 2)
    wire(d, p1_pad.x0, xb_strap.x1, p_low)
    p2_pad = gate_contact(d, loads, 'X', 1, level: p_top - CONT / 2)
    x_strap = loads.strap('X', nil, p_top + WIRE / 2)
    tie_x0 = snap(loads.gate('X')[:x1] + POLY_TO_ACTIV)
    tie = d.box('Activ', tie_x0, tie_y0, tie_x0 + t['well_tie']['width'], tie_y1)
    contact_column(d, tie.cx, tie.y0 + CONT_IN_ACTIV, tie.y1 - CONT_IN_ACTIV)
    d.box('Metal1', tie.cx - CONT / 2 - M1_END, tie.y0 + CONT_IN_ACTIV - M1_END, tie.cx + CONT / 2 + M1_END,
          tie.y1 - CONT_IN_ACTIV + M1_END)
    vddh_left = loads.diffusion('VDDH')[:x]
    loads.strap('VDDH', nil, tie.cy + WIRE / 2)
    wire(d, vddh_left - STRAP / 2, tie.cx + CONT / 2 + M1_END, tie.cy)

    # output stage, one poly line through both devices
    po_x = snap([loads.x1, tie.x1].max + ACTIV_SPACE)
    out_p = Chain.new(d, po_x, rows['p_y0'], sizes['out_p_w'], 0.45, %w[VDDH X Y],
                      contacts: { 0 => [nil, below_p_top] })
    po_pad = gate_contact(d, out_p, 'X', 1, level: p_top - CONT / 2)
    wire(d, x_strap.x0, po_pad.x1, p_top)
    out_p.strap('VDDH')
    y_high = out_p.strap('Y')
    out_n = Chain.new(d, po_x, rows['n_y0'], sizes['out_n_w'], 0.45, %w[VSS X Y])
    raise "#{cell}: out_n_w is taller than the lower row" if out_n.y1 > rows['n_y1'] + 1e-6
    poly_link(d, out_n, out_p, 'X')
    out_n.strap('VSS', rail_top - 0.01)
    y_low = out_n.strap('Y')

    # pSD over the loads and the output PMOS
    [loads, out_p].each do |chain|
      d.box('pSD', chain.x0 - PSD_OVER_PACTIV, chain.y0 - PSD_OVER_HV_GATE, chain.x1 + PSD_OVER_PACTIV,
            chain.y1 + PSD_OVER_HV_GATE)
    end

    # Metal2 jumpers over the VDD rail, the leftmost turning highest so none cross
    jogs = levels['jogs']
    [[x_low, loads.diffusion('X')[:x], jogs[0], rows['p_y0'] + 0.2],
     [xb_low, loads.diffusion('XB')[:x], jogs[1], p_low + 0.2],
     [y_low, out_p.diffusion('Y')[:x], jogs[2], rows['p_y0'] + 0.2]].each do |strap, x1, jog, y1|
      x0 = strap.cx
      y0 = snap([strap.y1 - VIA / 2 - VIA_END, strap.y0 + VIA / 2 + VIA_END].max)
      via(d, x0, y0)
      via(d, x1, y1)
      metal2_path(d, [[x0, y0], [x0, jog], [x1, jog], [x1, y1]])
    end

    # VDDH from the track down to each source
    track = t['vddh_track']
    [[vddh_left, tie.cy], [out_p.diffusion('VDDH')[:x], rows['p_y0'] + 0.3]].each do |x, y|
      via(d, x, y)
      metal2_path(d, [[x, y], [x, track['y']]])
    end

    # the cell's width: the 3.3 V well, its spacing and the right band
    well_x0 = snap(p_x - NW_OVER_HV_PACTIV)
    well_x1 = snap(out_p.x1 + NW_OVER_HV_PACTIV)
    band_right = t['nwell_1v2']['tie_width'] + band['overhang']
    sites = ((well_x1 + well['spacing'] + band_right) / t['site']['width'] - 1e-6).ceil
    frame = Frame.new(d, sites, band_left: band_left, band_right: band_right)
    width = frame.width
    d.box('NWell', well_x0, snap(rows['p_y0'] - NW_OVER_HV_PACTIV), well_x1,
          snap([out_p.y1, tie.y1].max + NW_OVER_HV_PACTIV))
    d.box('Metal2', 0, track['y'] - track['width'] / 2, width, track['y'] + track['width'] / 2)

    # thick oxide over every hv device
    oxide = t['thick_oxide']
    tgo_x0 = snap(inv_n.x1 + TGO_TO_ACTIV)
    d.box('ThickGateOx', tgo_x0, oxide['y0'], width - oxide['edge_clearance'], oxide['y1'])

    # labels
    d.label('Metal1.text', 'A', (a_head.x1 + a_pad.x0) / 2, low)
    d.label('Metal1.text', 'Y', y_low.cx, y_low.cy)
    d.label('Metal1.text', 'VDD', width / 2, vdd_y)
    t['rails']['vss_y'].each { |y| d.label('Metal1.text', 'VSS', width / 2, y) }
    d.label('Metal2.text', 'VDDH', width / 2, track['y'])
    d
  end
end

Estuary.main(:lsup)
