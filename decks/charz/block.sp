* BLOCK {{block}}: {{label}}
{{alters}}
compose loads_{{block}} values {{loads}}
foreach j {{load_indices}}
  let load = {{load_value}}
  alter cload = $&load
  tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
{{echoes}}
  destroy all
end
