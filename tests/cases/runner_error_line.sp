runner test: a deck that reports its own error
* expect error
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
echo "Error: led current off its named value"
.endc
.end
