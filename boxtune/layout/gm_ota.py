"""The floorplan of the transconductor gm_ota."""

# Bands run from the bottom and hold stacks side by side; a stack holds rows from
# the bottom, or R_T with the MIM capacitors over it. A row holds segments, each a
# run of devices over one rail and body net, and each group in a segment is
# (order, devices, end dummies). An array group fills two rows in mirror order,
# with the end device or, without one, a dummy at each end of both rows.
GM_OTA = [
    [
        ("resistor", "RT", ["CC1", "CC2"]),
        [
            [("n", "vss", [("plain", ["MNTAIL", "MNL", "MNP"], False)])],
            [("n", "vss", [("centroid", ["MDA", "MDB", "MNA", "MNB"], True)])],
            [("n", "vss", [("centroid", ["M3", "M4", "M5", "M6"], True), ("plain", ["M5K"], False)])],
            [("n", "vss", [("plain", ["CS"], False)])],
            [("p", "s", [("centroid", ["M1", "M2"], True)])],
        ],
    ],
    [
        [("array", "p", "vdd", ["MP0", "MPD"], None)],
        [
            [("n", "vss", [("centroid", ["MNTK", "MNT"], True), ("plain", ["MNC"], False)])],
            [("n", "vss", [("plain", ["MIN", "MEO1", "MEO2", "MEF", "MEOUT"], False)])],
        ],
    ],
    [
        [("array", "p", "vdd", ["MSC", "MSA", "MSB"], "MPL")],
        [
            ("array", "n", "vss", ["MC", "MA", "MB"], None),
            [("p", "vdd", [
                ("centroid", ["M7", "M8"], True),
                ("plain", ["M7K", "M8K", "MEP", "MEPL", "MIP"], False),
            ])],
            [("p", "vdd", [("plain", ["MKA", "MKB", "MKC1", "MKC2"], False)])],
            [("p", "vdd", [("plain", ["MCD"], False)])],
        ],
    ],
]
