require "json"

def layer_spec(text, key)
  entry = text.split(",").map { |item| item.split(":") }.find { |name, _| name == key }
  raise "no layer #{key}" unless entry
  entry[1].split("/").map(&:to_i)
end

def region(layout, cell, key)
  RBA::Region::new(cell.begin_shapes_rec(layout.layer(*layer_spec($layers, key))))
end

# shapes and texts on each layer of -rd layers, in the cell and below it
def census(layout, cell)
  $layers.split(",").map { |item| item.split(":").first }.to_h do |key|
    shapes = cell.begin_shapes_rec(layout.layer(*layer_spec($layers, key)))
    count = 0
    until shapes.at_end?
      count += 1
      shapes.next
    end
    [key, count]
  end
end

# each cell of -rd cells with its layout, and one JSON report of what the block returns for each,
# beside the census of each cell's layers
def each_cell
  report = {}
  shapes = {}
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
    shapes[name] = census(layout, cell)
    begin
      report[name] = yield(name, layout, cell)
    rescue => error
      raise "#{path}: #{error.message}"
    end
  end
  File.write($out, JSON.pretty_generate({ "cells" => report, "shapes" => shapes }))
end
