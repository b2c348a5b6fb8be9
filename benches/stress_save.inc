* nets across every MIM and gate oxide
save drain vdrv rf_in xcore.xoutput.fixed_mid xcore.xoutput.mid0 xcore.xoutput.mid1a xcore.xoutput.mid1b
save xcore.xoutput.mid2a xcore.xoutput.mid2b xcore.xoutput.mid2c xcore.xoutput.mid2d xcore.xoutput.slice0
save xcore.xoutput.slice1a xcore.xoutput.slice1b xcore.xoutput.slice2a xcore.xoutput.slice2b xcore.xoutput.slice2c
save xcore.xoutput.slice2d xcore.finger0 xcore.finger1 xcore.finger2 xcore.finger3 xcore.gate0 xcore.gate1
save xcore.gate2 xcore.gate3 xcore.quiet xcore.xsquarer.bias xcore.xdetect.sense xcore.xdetect.sense_n xcore.xdecap.damp
