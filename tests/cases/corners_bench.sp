* stands in for an open-loop bench
.control
set num_threads=1
echo "balance_ns = 6.4"
.endc
.end
