probe header
xd1 a b 0 isolbox l=3u w=3u
va a 0 0
vb b 0 {vdd}
.control
op
print i(vb)
echo "probe_v = 1"
.endc
.end
