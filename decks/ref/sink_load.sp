crise_{{sink}} rise_{{port}} 0 {{rise_load}}
cfall_{{sink}} fall_{{port}} 0 {{fall_load}}
