* included from the stub deck; the path below must come out resolved
.model stub_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/prodtest"]
