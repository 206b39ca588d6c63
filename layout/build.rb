require 'yaml'
require_relative 'devices'

def read_sizes(path)
  return {} if path.nil? || path.empty?
  raise "no size file #{path}" unless File.exist?(path)

  data = YAML.safe_load(File.read(path))
  raise "#{path} holds no mapping" unless data.is_a?(Hash)

  data
end

def draw_cell(cell, sizes_path, keeper_path, out)
  raise 'give -rd cell=NAME' if cell.empty?
  raise "unknown cell #{cell}" unless cell.match?(/\A[A-Z][A-Z0-9_]*\z/) && File.exist?(File.join(__dir__, 'cells', "#{cell.downcase}.rb"))

  require_relative File.join('cells', cell.downcase)
  sizes = read_sizes(sizes_path).merge('keeper' => read_sizes(keeper_path)['keeper'])
  layout = RBA::Layout.new
  layout.dbu = Blade::DBU
  Blade::Cells.const_get(cell).draw(layout, cell, sizes)

  raise 'give -rd out=PATH' if out.empty?
  options = RBA::SaveLayoutOptions.new
  options.format = 'GDS2'
  options.write_context_info = false
  layout.write(out, options)
end

# ONE CELL OR A LIST
# blade build passes a YAML list of cells (-rd cells=FILE), so that a build starts KLayout once.
if $cells.to_s.empty?
  draw_cell($cell.to_s, $sizes.to_s, $keeper.to_s, $out.to_s)
else
  YAML.safe_load(File.read($cells)).each do |job|
    draw_cell(*job.values_at('cell', 'sizes', 'keeper', 'out').map(&:to_s))
  end
end
