# Isolation gate

require_relative 'estuary'

module Estuary
  # Thin-oxide gate on VDD. The lower row holds the inverter of AN (output out_net) and the
  # NAND2 of A and ISOB in one chain, so AN and out_net never leave it. The upper row holds
  # the ISO inverter, and ISOB reaches the NAND through the NAND's own gate poly, which
  # crosses the VDD rail between the rail's ties.
  IsoGate = Struct.new(:x1, :p_x1, :out_x, :out_y, :an_x, :an_y, :psd)

  def self.iso_gate(d, cell, devices, out_net)
    t = template
    rows = t['rows']
    g = guides
    rail_top, vdd_bottom = g.rail_top, g.vdd_bottom
    height = t['site']['height']
    rails = t['rails']
    vdd_top = rails['vdd_y'] + rails['width'] / 2
    top_rail_bottom = height - rails['width'] / 2
    pad = CNT_A / 2 + M1_C1
    edge = t['input_inverter']['x0']
    limits = slot_limits

    # check the sizes against the slots and the shared chains
    mna, mnb, mpa, mpb, mns, mps, mnd, mpd = devices.values_at(*%w[MNA MNB MPA MPB MNS MPS MND MPD])
    [mna, mnb, mpa, mpb, mns, mps, mnd, mpd].each do |device|
      fit(cell, device, device.slot)
      raise "#{cell}: #{device.name} is drawn with one finger" unless device.nf == 1
    end
    raise "#{cell}: MNA and MNB share a chain, so their widths must match" unless mna.w == mnb.w
    raise "#{cell}: MPA and MPB share a chain, so their widths must match" unless mpa.w == mpb.w
    raise "#{cell}: ISO and its inverter's input differ in width across the rows" unless mps.w == mpd.w && mns.w == mnd.w

    # lower columns: out_net on a track at the left end, the AN contact clear of its strap,
    # and the A contact below the chain clear of the ISOB gate and the AN strap
    out_x = track_x(edge + CNT_C + CNT_A / 2)
    x0 = snap(out_x - CNT_C - CNT_A / 2)
    an_contact = snap(out_x + STRAP / 2 + M1_B + pad)
    first_gap = snap([MID_DIFF, an_contact + HEAD / 2 + GAT_B - (x0 + END_DIFF + mnd.l)].max)
    isob_x0 = x0 + END_DIFF + mnd.l + first_gap
    a_contact = snap(isob_x0 + mnb.l + GAT_B + HEAD / 2)
    second_gap = snap([MID_DIFF, a_contact + pad + M1_B + STRAP / 2 - CNT_F - CNT_A / 2 - mna.l - (isob_x0 + mnb.l)].max)
    spans = { 1 => first_gap, 2 => second_gap }

    # lower row: N chain out-AN-VSS-ISOB-M-A-AN on the row's bottom, P chain out-AN-VDD-ISOB-AN-A-VDD
    # under the band's top, joined gate by gate
    lower_n = Chain.new(d, x0, rows['n_y0'], [mnd.w, mnb.w, mna.w], [mnd.l, mnb.l, mna.l],
                        [out_net, 'AN', 'VSS', 'ISOB', 'M', 'A', 'AN'], bare: [2], spans: spans)
    p_y1 = t['input_inverter']['p_y1']
    p_widths = [mpd.w, mpb.w, mpa.w]
    lower_p = Chain.new(d, x0, snap(p_y1 - p_widths.max), p_widths, [mpd.l, mpb.l, mpa.l],
                        [out_net, 'AN', 'VDD', 'ISOB', 'AN', 'A', 'VDD'], spans: spans, align: :top)
    %w[AN ISOB A].each { |net| poly_link(d, lower_n, lower_p, net) }
    raise "#{cell}: the out strap is off its track" unless (lower_n.diffusion(out_net)[:x] - out_x).abs < 1e-6

    # AN between the rows, at the middle of the widest rows' gap
    an_y = snap((rows['n_y0'] + limits['inv_n'] + p_y1 - limits['inv_p']) / 2.0)
    gate_contact(d, lower_n, 'AN', 1, level: an_y - CNT_A / 2, centre_x: an_contact)
    n_an = lower_n.strap('AN', nil, an_y + WIRE / 2)
    lower_p.strap('AN', an_y - WIRE / 2)
    an_wire = wire(d, an_contact - pad, n_an.x1, an_y)
    d.box('Metal1', out_x - STRAP / 2, lower_n.diffusion(out_net)[:cont_y0] - M1_C1, out_x + STRAP / 2,
          lower_p.diffusion(out_net)[:cont_y1] + M1_C1)
    lower_n.strap('VSS', rail_top - 0.01)
    lower_p.straps('VDD', nil, vdd_bottom + 0.01)

    # A below the chain, with a stub up to the first usable track
    a_pad = gate_contact(d, lower_n, 'A', -1, level: g.low - CNT_A / 2, centre_x: a_contact)
    vss_strap = lower_n.diffusion('VSS')[:x] + STRAP / 2
    a_track = track_x(vss_strap + M1_B + STRAP / 2)
    a_wire = wire(d, [a_track - STRAP / 2, a_pad.x0].min, a_pad.x1, g.low)
    pin_stub(d, a_wire, a_track)

    # upper row: the ISO inverter mirrored about the VDD rail, clear of the ISOB poly
    isob = lower_p.gate('ISOB')
    iso_x = track_x(edge + HEAD / 2 + CNT_F)
    u = snap([edge, iso_x + pad + M1_B + STRAP / 2 - (END_DIFF + mps.l + CNT_F + CNT_A / 2)].max)
    raise "#{cell}: the ISO inverter meets the ISOB poly" if u + 2 * END_DIFF + mps.l > isob[:x0] - GAT_D + 1e-6
    # ISO and ISOB contacts sit between the upper rows, on the track nearest the middle of the
    # widest rows' gap, and the sources' contacts keep clear of the ISO pad
    level = track_y((height - p_y1 + limits['inv_p'] + height - rows['n_y0'] - limits['inv_n']) / 2.0)
    clear = pad + M1_B + M1_C1
    up_p = Chain.new(d, u, snap(height - p_y1), mps.w, mps.l, %w[VDD ISO ISOB], contacts: { 0 => [nil, level - clear] })
    up_n = Chain.new(d, u, snap(height - rows['n_y0'] - mns.w), mns.w, mns.l, %w[VSS ISO ISOB],
                     contacts: { 0 => [level + clear, nil] })
    poly_link(d, up_p, up_n, 'ISO')
    up_p.strap('VDD', vdd_top - 0.01)
    up_n.strap('VSS', nil, top_rail_bottom + 0.01)
    isob_x = up_p.diffusion('ISOB')[:x]
    d.box('Metal1', isob_x - STRAP / 2, up_p.diffusion('ISOB')[:cont_y0] - M1_C1, isob_x + STRAP / 2,
          up_n.diffusion('ISOB')[:cont_y1] + M1_C1)

    crowded = level - CNT_A / 2 - CNT_E < up_p.y1 - 1e-6 || level + CNT_A / 2 + CNT_E > up_n.y0 + 1e-6
    raise "#{cell}: no room between the upper rows for the gate contacts at y = #{level}" if crowded
    iso_pad = gate_contact(d, up_p, 'ISO', 1, level: level - CNT_A / 2, centre_x: iso_x)
    # the pad grows left to the least Metal1 area, since the rows' straps can pinch it above and below
    d.box('Metal1', iso_pad.x1 - snap(M1_D / WIRE + 0.005), iso_pad.y0, iso_pad.x1, iso_pad.y1)
    raise "#{cell}: the ISO pad meets the ISOB strap" if iso_pad.x1 + M1_B > isob_x - STRAP / 2 + 1e-6

    # ISOB's gate poly runs up from the NAND across the rail to its contact
    isob_centre = snap((isob[:x0] + isob[:x1]) / 2.0)
    d.box('GatPoly', isob[:x0], isob[:y1], isob[:x1], level + CNT_A / 2 + CNT_D)
    d.box('GatPoly', isob_centre - HEAD / 2, level - CNT_A / 2 - CNT_D, isob_centre + HEAD / 2, level + CNT_A / 2 + CNT_D)
    d.box('Cont', isob_centre - CNT_A / 2, level - CNT_A / 2, isob_centre + CNT_A / 2, level + CNT_A / 2)
    wire(d, isob_x - STRAP / 2, isob_centre + pad, level)

    # pSD over both PMOS rows, running past the left edge as the kit's does
    overhang = t['psd']['overhang']
    psd = [lower_p, up_p].map { |chain| d.box('pSD', -overhang, chain.y0 - PSD_I, chain.x1 + PSD_C, chain.y1 + PSD_I) }

    d.label('Metal1.text', 'A', a_track, g.low)
    d.label('Metal1.text', 'ISO', iso_x, level)
    x1 = [lower_n.x1, lower_p.x1, up_p.x1, up_n.x1].max
    IsoGate.new(x1, [lower_p.x1, up_p.x1].max, out_x, an_y, an_wire.x1, an_y, psd)
  end
end
