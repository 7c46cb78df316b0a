"""The floorplan of the bias cell lpf_bias."""

LPF_BIAS = [
    [
        [
            [
                ("n", "vss", [("centroid", ["MNDK", "MND"], True), ("plain", ["MIN", "MEN", "MEB"], False)]),
                ("p", "vdd", [("plain", ["MIP", "MES"], False)]),
            ],
        ],
    ],
]
