comparator noise
.control
echo "probe = 1"
.endc
.end
