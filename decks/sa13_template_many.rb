# Runs the template deck (decks/sa13_template.drc) once per job in one KLayout process: KLayout's
# start-up (about 3 CPU s, most of a small cell's run) is paid once (issue 20).
#   klayout -b -r decks/sa13_template_many.rb -rd jobs=jobs.json -rd deck=decks/sa13_template.drc
# jobs.json: [{"input": ..., "topcell": ..., "report": ..., "template": ..., "kind": ...,
#              "aon": "0"|"1", "metal2": ..., "kitrules": ...}, ...], the deck's -rd variables.
# Each job runs the deck as its own macro (a new DRC engine) after its variables are set; a job
# that fails stops the run, and the caller reads which reports were written.
require 'json'
KEYS = %w[input topcell report template kind aon metal2 kitrules].freeze
JSON.parse(File.read($jobs)).each do |job|
  missing = KEYS - job.keys
  raise "template deck job without #{missing.join(', ')}" unless missing.empty?
  KEYS.each { |k| eval("$#{k} = job[k]") }
  $stdout.puts "template deck: #{job['topcell']} -> #{job['report']}"
  RBA::Macro.new($deck).run
end
