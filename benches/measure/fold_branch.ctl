* branch current through vfold_meter in uA at the operating point, printed only when a
* transient from it stays put
.control
save pre_out vfold_meter#branch
tran 200n 20u

let pre_drift = vecmax(abs(v(pre_out) - v(pre_out)[0]))
if pre_drift < 1m
  let fold_branch = i(vfold_meter)[0] * 1e6
  echo "fold_branch_ua = $&fold_branch"
else
  echo "fold_branch: pre_out moved by $&pre_drift V, no operating point"
end
.endc
