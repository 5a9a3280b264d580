# Isolation gate

require_relative 'estuary'

module Estuary
  # Thin-oxide gate on VDD: a NAND2 of A and ISOB in the lower row, the ISO inverter and the
  # inverter of AN (output out_net) in the upper row, mirrored about the VDD rail. The NAND
  # has its ISOB contact left of its gates and its A contact right, with AN coming down
  # between them, as the kit's NAND2 does. ISOB and AN cross the rail on Metal2.
  # The ISO and A contacts and the out_net strap stand on routing tracks.
  IsoGate = Struct.new(:x1, :p_x1, :an_x, :an_branch, :out_x, :out_y, :psd)

  def self.iso_gate(d, cell, devices, out_net)
    t = template
    rows, band, rails = t['rows'], t['nwell_1v2'], t['rails']
    g = guides
    rail_top, vdd_bottom = g.rail_top, g.vdd_bottom
    height = t['site']['height']
    vdd_top = rails['vdd_y'] + rails['width'] / 2
    top_rail_bottom = height - rails['width'] / 2
    pad = CNT_A / 2 + M1_C1
    via_end = V1_A / 2 + V1_C1
    # a contact pad that holds a via is grown to the least Metal1 area
    tall = snap(M1_D / (2 * pad) + 0.005) / 2

    # check the sizes against the slots and the shared chains
    mna, mnb, mpa, mpb, mns, mps, mnd, mpd = devices.values_at(*%w[MNA MNB MPA MPB MNS MPS MND MPD])
    [mna, mnb, mpa, mpb, mns, mps, mnd, mpd].each do |device|
      fit(cell, device, device.slot)
      raise "#{cell}: #{device.name} is drawn with one finger" unless device.nf == 1
    end
    raise "#{cell}: MNA and MNB share a chain, so their widths must match" unless mna.w == mnb.w
    raise "#{cell}: MPA and MPB share a chain, so their widths must match" unless mpa.w == mpb.w

    # columns: ISO and the upper AN contact one track apart, A under the upper AN contact,
    # each pad clear of the straps beside it
    edge = t['input_inverter']['x0']
    pitch = grid['x_pitch']
    first_strap = CNT_C + CNT_A / 2 + STRAP / 2
    middle_strap = END_DIFF + mpb.l + CNT_F + CNT_A / 2 + STRAP / 2
    offset = [first_strap + M1_B + pad, middle_strap + M1_B + pad - pitch].max
    iso_x = track_x(edge + offset)
    x0 = snap(iso_x - offset)
    an_x = snap(iso_x + pitch)
    out_x = snap(an_x + pitch)

    # lower row: NAND2, N stack VSS-ISOB-M-A-AN, P pair VDD-ISOB-AN-A-VDD
    n_y0 = rows['n_y0']
    n_y1 = n_y0 + mna.w
    p_y1 = t['input_inverter']['p_y1']
    p_y0 = p_y1 - mpa.w
    # ISOB's contact leaves room for a VSS contact and the grown pad below it
    isob_y = snap([n_y1 + CNT_E, n_y0 + CNT_C + CNT_A + M1_C1 + M1_B + tall - CNT_A / 2].max)
    isob_via = isob_y + CNT_A / 2
    # A's contact clears the AN strap below it, and the AN wire crosses the stack's top
    a_y = snap([n_y1 + CNT_E, n_y1 - CNT_C + M1_C1 + M1_B + M1_C1].max)
    an_y = snap(a_y - M1_C1 - M1_B - WIRE / 2)
    raise "#{cell}: no room between the NAND's rows for its gate contacts" if [isob_y, a_y].max + CNT_A + CNT_E > p_y0 + 1e-6

    # A's landing sits on the first usable track at or above its contact
    a_track = track_y(a_y + CNT_A / 2 + grid['landing'] / 2 + V1_C - pad)
    a_top = [a_y - M1_C1 + 2 * tall, a_track + grid['landing'] / 2 + V1_C].max
    nand_n = Chain.new(d, x0, n_y0, mna.w, [mnb.l, mna.l], %w[VSS ISOB M A AN],
                       contacts: { 0 => [nil, isob_via - tall - M1_B - M1_C1] }, bare: [1])
    nand_p = Chain.new(d, x0, p_y0, mpa.w, [mpb.l, mpa.l], %w[VDD ISOB AN A VDD],
                       contacts: { 0 => [isob_via + tall + M1_B + M1_C1, nil],
                                   2 => [a_top + M1_B + M1_C1, nil] })
    %w[ISOB A].each { |net| poly_link(d, nand_n, nand_p, net) }
    nand_n.strap('VSS', rail_top - 0.01)
    nand_p.straps('VDD', nil, vdd_bottom + 0.01)
    nand_n.strap('AN', nil, an_y + WIRE / 2, grow: :down)
    an_low = nand_p.strap('AN', an_y - WIRE / 2)
    wire(d, an_low.x0, nand_n.diffusion('AN')[:x] + STRAP / 2, an_y)
    isob_x = nand_n.diffusion('VSS')[:x]
    gate_contact(d, nand_n, 'ISOB', 1, level: isob_y, centre_x: isob_x)
    d.box('Metal1', isob_x - pad, isob_via - tall, isob_x + pad, isob_via + tall)
    gate_contact(d, nand_n, 'A', 1, level: a_y, centre_x: an_x)
    d.box('Metal1', an_x - pad, a_y - M1_C1, an_x + pad, a_top)

    # upper row: ISO inverter and out_net inverter sharing VDD and VSS, contacts between the rows
    up_p_y0 = snap(height - p_y1)
    up_n_y1 = snap(height - n_y0)
    up_p_y1 = up_p_y0 + mps.w
    up_n_y0 = up_n_y1 - mns.w
    raise "#{cell}: ISO and its inverter's input differ in width across the upper rows" unless mps.w == mpd.w && mns.w == mnd.w
    # the contacts sit on the track nearest the middle of the widest rows' gap
    limits = slot_limits
    level = track_y((up_p_y0 + limits['inv_p'] + up_n_y1 - limits['inv_n']) / 2.0)
    crowded = level - CNT_A / 2 - CNT_E < up_p_y1 - 1e-6 || level + CNT_A / 2 + CNT_E > up_n_y0 + 1e-6 ||
              level - tall - M1_B < up_p_y1 - CNT_C + M1_C1 - 1e-6
    if crowded
      raise "#{cell}: no room between the upper rows for the gate contacts at y = #{level}"
    end
    middle = snap(out_x - CNT_A / 2 - CNT_F - mpd.l - (x0 + END_DIFF + mps.l))
    up_p = Chain.new(d, x0, up_p_y0, mps.w, [mps.l, mpd.l], ['ISOB', 'ISO', 'VDD', 'AN', out_net], spans: { 1 => middle })
    up_n = Chain.new(d, x0, up_n_y0, mns.w, [mns.l, mnd.l], ['ISOB', 'ISO', 'VSS', 'AN', out_net], spans: { 1 => middle },
                     contacts: { 1 => [level + tall + M1_B + M1_C1, nil] })
    raise "#{cell}: the out strap is off its track" unless (up_p.diffusion(out_net)[:x] - out_x).abs < 1e-6
    %w[ISO AN].each { |net| poly_link(d, up_p, up_n, net) }
    up_p.strap('VDD', vdd_top - 0.01)
    up_n.strap('VSS', nil, top_rail_bottom + 0.01)
    ['ISOB', out_net].each do |net|
      x = up_p.diffusion(net)[:x]
      d.box('Metal1', x - STRAP / 2, up_p.diffusion(net)[:cont_y0] - M1_C1, x + STRAP / 2, up_n.diffusion(net)[:cont_y1] + M1_C1)
    end
    [['ISO', iso_x], ['AN', an_x]].each do |net, x|
      gate_contact(d, up_p, net, 1, level: level - CNT_A / 2, centre_x: x)
      d.box('Metal1', x - pad, level - tall, x + pad, level + tall)
    end

    # pSD over both PMOS rows, running past the left edge as the kit's does
    overhang = t['psd']['overhang']
    psd = [nand_p, up_p].map { |chain| d.box('pSD', -overhang, chain.y0 - PSD_I, chain.x1 + PSD_C, chain.y1 + PSD_I) }

    # ISOB down to the NAND on Metal2
    isob_up = snap((up_p.diffusion('ISOB')[:cont_y0] + up_p.diffusion('ISOB')[:cont_y1]) / 2.0)
    via(d, isob_x, isob_via)
    via(d, isob_x, isob_up)
    metal2_path(d, [[isob_x, isob_via], [isob_x, isob_up]])

    # AN up to the upper contact, jogging below the ISO landing
    an_p = nand_p.diffusion('AN')
    an_from = snap([(an_p[:cont_y0] + an_p[:cont_y1]) / 2.0, g.n_top].min)
    jog = snap(level - via_end - M2_B - M2_A / 2)
    via(d, an_p[:x], an_from)
    via(d, an_x, level)
    metal2_path(d, [[an_p[:x], an_from], [an_p[:x], jog], [an_x, jog], [an_x, level]])

    # a branch of AN can leave at n_top right of the NAND's VDD strap
    branch_x = snap(nand_p.diffusions_of('VDD').last[:x] + STRAP / 2 + M1_B + V1_A / 2 + V1_C)
    out_y = snap((up_p.diffusion(out_net)[:cont_y0] + up_p.diffusion(out_net)[:cont_y1]) / 2.0)

    d.label('Metal1.text', 'A', an_x, a_y + CNT_A / 2)
    d.label('Metal1.text', 'ISO', iso_x, level)
    x1 = [nand_n.x1, nand_p.x1, up_p.x1, up_n.x1].max
    IsoGate.new(x1, [nand_p.x1, up_p.x1].max, an_p[:x], branch_x, out_x, out_y, psd)
  end
end
