# frozen_string_literal: true

require 'json'

def get_drc_values(logger)
  script_dir = File.expand_path(File.dirname(__FILE__))
  $drc_json_default = $drc_json_default || File.expand_path(File.join(script_dir, 'rule_decks/sg13g2_tech_default.json'))
  default_drc_data = JSON.parse(File.read($drc_json_default))
  default_drc_data['drc_rules'] || {}
end

drc_rules = get_drc_values(logger)

# %include rule_decks/rules.drc
