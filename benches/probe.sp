probe deck
x1 a 0 inductor l=2n q=12.5
v1 a 0 dc 0 ac 1
.control
op
print v(a)
echo "probe_x = 1.5"
.endc
.end
