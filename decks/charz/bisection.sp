* POINT {{point}}: {{label}}
{{alterparams}}
alterparam cl = {{load}}

* passing bound, which gives the reference
alterparam off_ps = {{pass_ps}}
reset
tran {{step}} {{stop}} 0 {{max_step}}
let off = {{pass_ps}}
{{measure}}
let reference = figure
{{keep}}
{{levels}}
let ok = 0
{{decide}}
let pass_ok = ok
destroy all

* failing bound
alterparam off_ps = {{fail_ps}}
let off = {{fail_ps}}
{{step_window}}
reset
tran {{step}} {{step_stop}} 0 {{max_step}}
{{step_measure}}
let ok = 0
{{decide}}
let fail_ok = ok
destroy all

* bisection on the offset in ps, keeping the passing side
let pass = {{pass_ps}}
let fail = {{fail_ps}}
let n = 0
if fail_ok
  let pass = {{fail_ps}}
  let n = {{steps}}
end
while n < {{steps}}
  let mid = (pass + fail) / 2
  alterparam off_ps = $&mid
  let off = mid
  {{step_window}}
  reset
  tran {{step}} {{step_stop}} 0 {{max_step}}
  {{step_measure}}
  let ok = 0
  {{decide}}
  if ok
    let pass = mid
  else
    let fail = mid
  end
  destroy all
  let n = n + 1
end
echo "value_b{{point}}_0 = $&pass"
echo "reference_b{{point}}_0 = $&reference"
echo "pass_ok_b{{point}}_0 = $&pass_ok"
echo "fail_ok_b{{point}}_0 = $&fail_ok"
