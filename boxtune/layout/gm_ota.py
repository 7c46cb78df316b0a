"""The floorplan of the transconductor gm_ota."""

# Bands run from the bottom and hold stacks side by side; a stack holds rows from
# the bottom, or R_T with the MIM capacitors over it. A row holds segments, each a
# run of devices over one rail and body net, and each group in a segment is
# (order, devices, end dummies). An array group fills two rows in mirror order.
GM_OTA = [
    [
        ("resistor", "RT", ["CC1", "CC2"]),
        [
            [("n", "vss", [("plain", ["MNTAIL", "MNL", "MNP"], False), ("plain", ["CS"], False)])],
            [("n", "vss", [("centroid", ["MDA", "MDB", "MNA", "MNB"], True), ("plain", ["MNC"], False)])],
            [("p", "s", [("centroid", ["M1", "M2"], True)])],
        ],
    ],
    [
        [
            [
                ("n", "vss", [
                    ("centroid", ["M3", "M4", "M5", "M6"], True),
                    ("plain", ["M5K", "MIN", "MEO1", "MEO2", "MEF", "MEOUT"], False),
                ]),
                ("p", "vdd", [
                    ("centroid", ["M7", "M8"], True),
                    ("plain", ["M7K", "M8K", "MCD", "MEP", "MEPL", "MIP"], False),
                ]),
            ],
            [("p", "vdd", [("centroid", ["MP0", "MPD"], True)])],
            [
                ("n", "vss", [("centroid", ["MA", "MB", "MC"], True), ("centroid", ["MNTK", "MNT"], True)]),
                ("p", "vdd", [("plain", ["MKA", "MKB", "MKC1", "MKC2"], False)]),
            ],
            ("array", "p", "vdd", ["MSC", "MSA", "MSB"], "MPL"),
        ],
    ],
]
