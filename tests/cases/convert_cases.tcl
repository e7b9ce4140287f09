# Convert-bench records for the figure script's tests, one dict a case.
# Each conversion gives its code, raw word, pin input, sampled input and first residue at capture;
# the runs are laid out 17 cycles apart as the bench plans them.

set ideal {
    codes  {171 1331 2120 3174 3925 3176 3171}
    raws   {0x1234 0x2345 0x8001 0x8765 0x9abc 0x8765 0x8765}
    vin    {-0.55 -0.21 0.02 0.33 0.55 0.33 0.33}
    vs     {-0.55 -0.21 0.02 0.33 0.55 0.33 0.33}
    v1     {0.0 0.0 -0.502 0.0 0.505 0.0 0.0}
    radix  257
    calfail 0
    power  {v_avdd 1.8 i_avdd -2e-4 v_vrefp 1.2 i_vrefp -1e-5 v_vrefn 0.6 i_vrefn 1e-5 v_vcm 0.9 i_vcm 0}
}

set cases [dict create]

# third level 3.745 LSB above the endpoint line
dict set cases known $ideal

# worst error on the second level, below the line; the fourth a smaller one above
dict set cases worst_low [dict replace $ideal codes {171 1326 2116 3176 3925 3176 3171}]

# worst error on the fourth level, above the line; the second a smaller one below
dict set cases worst_high [dict replace $ideal codes {171 1329 2116 3180 3925 3176 3171}]

# offset +10 LSB, gain +1.0476 %
dict set cases offset_gain [dict replace $ideal codes {161 1334 2127 3196 3955 3196 3196}]

# a missing DONE
dict set cases missing_done [dict replace $ideal codes {171 1331 2120 3174 3925 3176}]

# calibration without a root
dict set cases calfail [dict replace $ideal calfail 1]

# first residues 0.1 V further apart
dict set cases chord_wide [dict replace $ideal v1 {0.0 0.0 -0.552 0.0 0.555 0.0 0.0}]

# a chord conversion with the first bit 0
dict set cases chord_bit [dict replace $ideal raws {0x1234 0x2345 0x0001 0x8765 0x9abc 0x8765 0x8765}]
