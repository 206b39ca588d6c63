require 'yaml'
require_relative 'devices'

def read_sizes(path)
  return {} if path.nil? || path.empty?
  raise "no size file #{path}" unless File.exist?(path)

  data = YAML.safe_load(File.read(path))
  raise "#{path} holds no mapping" unless data.is_a?(Hash)

  data
end

cell = $cell.to_s
raise 'give -rd cell=NAME' if cell.empty?
raise "unknown cell #{cell}" unless cell.match?(/\A[A-Z][A-Z0-9_]*\z/) && File.exist?(File.join(__dir__, 'cells', "#{cell.downcase}.rb"))

require_relative File.join('cells', cell.downcase)
sizes = read_sizes($sizes.to_s).merge('keeper' => read_sizes($keeper.to_s)['keeper'])
layout = RBA::Layout.new
layout.dbu = Blade::DBU
Blade::Cells.const_get(cell).draw(layout, cell, sizes)

out = $out.to_s
raise 'give -rd out=PATH' if out.empty?
options = RBA::SaveLayoutOptions.new
options.format = 'GDS2'
options.write_context_info = false
layout.write(out, options)
