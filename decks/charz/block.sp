* BLOCK {{block}} POINT {{point}}: {{label}}
{{alters}}
alter cload = {{load}}
tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
{{echoes}}
destroy all
