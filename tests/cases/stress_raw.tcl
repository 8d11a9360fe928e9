# the saved vectors of stress_run.sp: the first core peaks at 1.2 V from p to ground,
# the second at 1.35 V from its tail (dipping to -0.15 V) to its bias
proc write_stress_raw {path} {
    set names {
        time v(one_p) v(one_n) v(xone.bias) v(xone.xmacro.xcore.x1_tail)
        v(two_p) v(two_n) v(xtwo.bias) v(xtwo.xmacro.xcore.x1_tail)
    }
    set columns {
        {0 1e-9 2e-9 3e-9 4e-9}
        {0.90 1.10 1.20 1.00 0.90}
        {0.90 0.70 0.60 0.80 0.90}
        {0.55 0.55 0.55 0.55 0.55}
        {0.20 0.25 0.20 0.15 0.20}
        {0.90 0.70 0.65 0.80 0.90}
        {0.90 1.10 1.15 1.00 0.90}
        {1.10 1.15 1.20 1.15 1.10}
        {0.20 0.10 -0.15 0.05 0.20}
    }
    write_ascii_raw $path $names $columns
}
