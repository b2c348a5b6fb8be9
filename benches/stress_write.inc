* stress nets under plain names, written to stress.txt unless the deck names its own record
if $?stress_record = 0
  set stress_record = stress.txt
end
let fixed_mid = v(xcore.xoutput.fixed_mid)
let mid0 = v(xcore.xoutput.mid0)
let mid1a = v(xcore.xoutput.mid1a)
let mid1b = v(xcore.xoutput.mid1b)
let mid2a = v(xcore.xoutput.mid2a)
let mid2b = v(xcore.xoutput.mid2b)
let mid2c = v(xcore.xoutput.mid2c)
let mid2d = v(xcore.xoutput.mid2d)
let slice0 = v(xcore.xoutput.slice0)
let slice1a = v(xcore.xoutput.slice1a)
let slice1b = v(xcore.xoutput.slice1b)
let slice2a = v(xcore.xoutput.slice2a)
let slice2b = v(xcore.xoutput.slice2b)
let slice2c = v(xcore.xoutput.slice2c)
let slice2d = v(xcore.xoutput.slice2d)
let in0 = v(xcore.finger0)
let in1 = v(xcore.finger1)
let in2 = v(xcore.finger2)
let in3 = v(xcore.finger3)
let gate0 = v(xcore.gate0)
let gate1 = v(xcore.gate1)
let gate2 = v(xcore.gate2)
let gate3 = v(xcore.gate3)
let quiet = v(xcore.quiet)
let bias = v(xcore.xsquarer.bias)
let sense = v(xcore.xdetect.sense)
let sense_n = v(xcore.xdetect.sense_n)
let damp = v(xcore.xdecap.damp)
wrdata $stress_record drain vdrv rf_in fixed_mid mid0 mid1a mid1b mid2a mid2b mid2c mid2d slice0 slice1a slice1b slice2a slice2b slice2c slice2d in0 in1 in2 in3 gate0 gate1 gate2 gate3 quiet bias sense sense_n damp
