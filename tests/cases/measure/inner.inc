* inner include with a root path
.model lib d_cosim simulation="$ROOT/build/lib.so"
r1 a 0 1k
