# LSUP_ISO0 generator

require_relative 'shifter'
require_relative 'isolation'

module Estuary
  # Cross-coupled shifter behind the isolation gate. AD drives the input pair's first gate
  # and AN its second, so ISO high holds X up and Y low.
  def self.lsup_iso0(cell, devices)
    d = Drawing.new(cell)
    g = guides
    low, n_top = g.low, g.n_top
    devices.each_value { |device| fit(cell, device, device.slot) }

    # isolation gate on the left, its NWell in the left band
    gate = iso_gate(d, cell, devices, 'AD')
    band_left = snap(gate.p_x1 + NW_C)

    # AN leaves its Metal2 at n_top; AD comes down right of it to the low level
    metal2_path(d, [[gate.an_x, n_top], [gate.an_branch, n_top]])
    via(d, gate.an_branch, n_top)
    ad_x = snap(gate.an_branch + M2_A + M2_B)
    via(d, gate.out_x, gate.out_y)
    via(d, ad_x, low)
    metal2_path(d, [[gate.out_x, gate.out_y], [ad_x, gate.out_y], [ad_x, low]])

    # the shifter, its pair clear of the AD wire's Metal2
    n_x = [band_left + NW_D1, gate.x1 + TGO_B + TGO_A, ad_x + M2_A + M2_B - CNT_C - CNT_A / 2].max
    stage = shifter(d, cell, devices, n_x: n_x, band_left: band_left, tgo_x0: gate.x1 + TGO_B, true_net: 'AD')
    wire(d, ad_x - V1_A / 2 - V1_C, stage.true_pad.x1, low)
    wire(d, gate.an_branch - V1_A / 2 - V1_C, stage.comp_pad.x1, n_top)
    d
  end
end

Estuary.main(:lsup_iso0)
