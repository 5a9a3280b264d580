# ISO_AND generator

require_relative 'isolation'

module Estuary
  # Isolation AND, all thin oxide: the isolation gate with its output inverter driving Y.
  # The 1.2 V NWell spans the whole cell.
  def self.iso_and(cell, devices)
    t = template
    d = Drawing.new(cell)
    devices.each_value { |device| fit(cell, device, device.slot) }
    gate = iso_gate(d, cell, devices, 'Y')

    # the narrowest width that keeps the template's edge clearance
    site = t['site']['width']
    sites = ((gate.x1 + t['input_inverter']['x0']) / site - 1e-6).ceil
    width = snap(sites * site)
    Frame.new(d, sites, band_left: width, band_right: width)

    # pSD runs past the right edge too, as the kit's does
    overhang = t['psd']['overhang']
    gate.psd.each { |box| d.box('pSD', box.x0, box.y0, width + overhang, box.y1) }

    # labels
    rails = t['rails']
    d.label('Metal1.text', 'Y', gate.out_x, gate.out_y)
    d.label('Metal1.text', 'VDD', width / 2, rails['vdd_y'])
    rails['vss_y'].each { |y| d.label('Metal1.text', 'VSS', width / 2, y) }
    d
  end
end

Estuary.main(:iso_and)
