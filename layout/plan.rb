# Plan session

require_relative 'lsup'
require_relative 'lsdn'
require_relative 'lsup_iso0'
require_relative 'iso_and'
require_relative 'lsdn_cc'

module Estuary
  # Draw each point of $plan in memory, write its GDS where the point names a file, and
  # report its size or the generator's refusal. The slots' limits come with every report.
  def self.plan(points)
    cells = points.map do |point|
      begin
        drawing = send(point['topology'].downcase.to_sym, point['name'], devices(point['devices']))
        if point['out']
          FileUtils.mkdir_p(File.dirname(point['out']))
          drawing.write(point['out'])
        end
        width, height = drawing.size
        { 'name' => point['name'], 'sites' => (width / template['site']['width']).round, 'width' => width, 'height' => height }
      rescue StandardError => failure
        { 'name' => point['name'], 'error' => failure.message }
      end
    end
    { 'slots' => slot_limits, 'cells' => cells }
  end
end

if $plan
  report = Estuary.plan(JSON.parse(File.read($plan)))
  File.write($out, JSON.pretty_generate(report))
  puts "planned #{report['cells'].size} cells into #{$out}"
end
