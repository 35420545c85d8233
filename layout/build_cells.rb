# Draw sa13rings cells into one GDS.
#   klayout -zz -r layout/build_cells.rb -rd cells=sa13_inv_x1,sa13_tap -rd out=build/x.gds
# Each named cell becomes a top cell. Errors stop the run with one message and
# no output file.
begin
  # inside: the kernel and the generator read the template and the kit's rules as they load
  require_relative 'sa13'
  require_relative 'gen'
  Dir[File.join(SA13::ROOT, 'cells', '*', 'layout.rb')].sort.each { |f| require f }
  names = ($cells || '').split(',')
  raise SA13::CellError, 'no cells given (-rd cells=a,b)' if names.empty?
  raise SA13::CellError, 'no output given (-rd out=file.gds)' unless $out
  ly = RBA::Layout.new
  ly.dbu = SA13::T['dbu']
  names.each do |n|
    spec = SA13::CELLS[n]
    raise SA13::CellError, "unknown cell '#{n}'" unless spec.is_a?(Hash)
    c = SA13::Cell.new(ly, n, spec['sites'])
    # a family with its own macro draws itself; a cell given as device rows
    # ("n"/"p" params) goes through the generator (layout/gen.rb)
    draw = "draw_#{spec['family']}"
    if SA13.respond_to?(draw)
      SA13.send(draw, c, spec['params'])
    elsif spec['params'].is_a?(Hash) && spec['params']['n']
      SA13::Gen.draw(c, spec['params'])
    else
      raise SA13::CellError, "#{n}: family '#{spec['family']}' has no layout macro and no device rows"
    end
  end
  tmp = $out.sub(/\.gds$/, ".tmp.gds")
  ly.write(tmp)
  File.rename(tmp, $out)
rescue SA13::CellError => e
  $stderr.puts "sa13 layout error: #{e.message}"
  exit 2
rescue StandardError => e
  # anything else (a file operation that failed, a fault in a macro): one line with the error and
  # where it was raised, not KLayout's backtrace (whose last line names only this file)
  $stderr.puts "sa13 layout error: #{e.class}: #{e.message} (#{(e.backtrace || ['?']).first})"
  exit 2
end
