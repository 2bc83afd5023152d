* tank code of largest gain at 2.44 GHz, with only the mixer load on out
let code_supply = supply
let code_best = 0
let code_gain = 0
let code_try = 0
while code_try < 8
  let code_b0 = code_try - 2*floor(code_try/2)
  let code_b1 = floor(code_try/2) - 2*floor(code_try/4)
  let code_b2 = floor(code_try/4)
  let code_v0 = code_b0*code_supply
  let code_v1 = code_b1*code_supply
  let code_v2 = code_b2*code_supply
  alter vtune0 dc = code_v0
  alter vtune1 dc = code_v1
  alter vtune2 dc = code_v2
  ac lin 1 2.44e9 2.44e9
  let code_now = mag(v(mg))
  if code_now > code_gain
    let code_gain = code_now
    let code_best = code_try
  end
  echo "code $&code_try gain $&code_now"
  destroy
  let code_try = code_try + 1
end
* a source with no ac value gives no gain at any code, which must not pass as code 0
if code_gain <= 0
  echo "error: the code loop found no gain at 2.44 GHz"
  quit 1
end
let code_b0 = code_best - 2*floor(code_best/2)
let code_b1 = floor(code_best/2) - 2*floor(code_best/4)
let code_b2 = floor(code_best/4)
let code_v0 = code_b0*code_supply
let code_v1 = code_b1*code_supply
let code_v2 = code_b2*code_supply
alter vtune0 dc = code_v0
alter vtune1 dc = code_v1
alter vtune2 dc = code_v2
echo "tank_code = $&code_best"
