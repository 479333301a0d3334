runner test: divider with a known answer
* expect divided 0.25 1e-6
v1 a 0 1
r1 a b 3k
r2 b 0 1k
.control
set num_threads=1
op
echo "divided = $&v(b)"
.endc
.end
