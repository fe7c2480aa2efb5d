require "json"

def layer_spec(text, key)
  entry = text.split(",").map { |item| item.split(":") }.find { |name, _| name == key }
  raise "no layer #{key}" unless entry
  entry[1].split("/").map(&:to_i)
end

def region(layout, cell, key)
  RBA::Region::new(cell.begin_shapes_rec(layout.layer(*layer_spec($layers, key))))
end

# each cell of -rd cells with its layout, and one JSON report of what the block returns for each
def each_cell
  report = {}
  # the kit's cells share one GDS, read once
  layouts = {}
  $cells.split(",").each do |pair|
    name, path = pair.split("=", 2)
    raise "#{name}: no GDS #{path}" unless path && File.file?(path)
    layout = layouts[path] ||= begin
      RBA::Layout::new.tap { |read| read.read(path) }
    rescue => error
      raise "#{name}: the layout #{path} cannot be read (#{error.message.lines.first.strip})"
    end
    cell = layout.cell(name)
    raise "#{name}: no such cell in #{path}" unless cell
    report[name] = yield(name, layout, cell)
  end
  File.write($out, JSON.pretty_generate(report))
end
