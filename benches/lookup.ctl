*ng_script
* -----------------------------------------------------------------------------
* lookup.ctl      trim code of the bin that holds ratio
* -----------------------------------------------------------------------------
.control
let code_found = -1
let row = 0
while row < length(trim_code)
  if ratio >= trim_low[row]
    if ratio < trim_high[row]
      let code_found = trim_code[row]
    end
  end
  let row = row + 1
end
if code_found < 0
  echo "Error: ratio $&ratio lies in no bin of the trim table"
  quit 1
end
.endc
