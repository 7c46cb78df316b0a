Layout generator
================

``boxtune layout`` draws the three cells of the filter from the committed sizing. The leaf cells ``lpf_bias`` and ``gm_ota`` are placed from a floorplan written in Python and routed by a maze router on a grid. The block ``lpf_biquad`` places both leaves beside the capacitor array and joins them through a routing channel. Each cell is written as a Magic Tcl script, and Magic runs each script to write the cell's GDS. The floorplan of the transconductor is described in gm_ota, section Layout, and that of the block in lpf_biquad, sections Capacitors and Layout.

``boxtune layout designs/wurx_lpf.sizing.toml`` writes ``build/layout/NAME.tcl``, ``NAME.gds`` and ``NAME.log`` for ``lpf_bias``, ``gm_ota`` and ``lpf_biquad`` in that order, because the block's script reads the leaves' GDS. ``make layout`` runs the same command on the design's sizing, and ``-o DIR`` writes to another directory. All scripts are built before Magic starts, so a fault in the sizing or in a floorplan stops the command with ``boxtune layout:`` and its reason, and nothing is written. Magic needs ``PDK_ROOT`` and runs in the output directory as ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc NAME.tcl``. The old GDS is removed first. A run fails when Magic exits with an error, when its output lacks ``gds written`` or when no GDS appears. Magic's output goes to the log in either case. The first line of each script names the sizing it was written from and gives the cell's area in um2.

Grid and units
--------------

Every length in the code is in Magic internal units of 5 nm (``GRID`` = 200 to the micrometre), and the scripts set ``snap internal``. ``units`` converts the lengths of the sizing (W and L of a transistor, a resistor or a MIM unit) and refuses a length that is not an even number of internal units, which is off the 10 nm grid. A W of 1.01 um gives 202 units, and 1.005 um is refused. Placement halves W and L for a device's centre lines, and an even length keeps the halves whole.

Routing runs on a grid of three layers, with met2 and met4 vertical and met3 horizontal. Its tracks lie ``TRACK_PITCH`` (0.64 um) apart, from ``ROUTE_MARGIN`` (0.2 um) above the bottom of the cell's outline to as far below its top. ``Router.make_grid`` takes the vertical lines from the terminals and hands them to ``Grid``. Lines are placed at:

- the drain and source contact columns and the gate centre of each transistor,
- two lines on each end contact of the resistor, 0.4 um inside the ends of the contact,
- the middle of the met4 strip on the bottom plate of each MIM unit.

The gaps between these lines, and to the outline, are filled with evenly spaced lines at least ``LINE_PITCH`` (0.5 um) and less than twice that apart. A node of the grid is one layer at one line and one track.

Layers
------

.. list-table::
   :header-rows: 1

   * - layers
     - drawn by
     - carry
   * - diffusion, poly, implants, contacts up to met1
     - the PDK's generators (``magic::gencell_makecell``)
     - transistors with one finger, no guard ring and the gate contact on top only (``nf 1 guard 0 topc 1 botc 0``), the resistor serpentine and the MIM units
   * - nwell, nsd and psd with their contacts
     - boxtune
     - the n-well of each p segment, and the tap rail at the bottom of each segment (psd for n, nsd for p)
   * - li and met1
     - boxtune
     - the rails, drops from a source or drain on the body net to its rail, met1 bars joining the gates of neighbours, bridges from a diode's gate to its drain or source, and the resistor's end contacts
   * - met2
     - router
     - vertical wires, and the stub from each pin's via1 to its track
   * - met3
     - router
     - horizontal wires, and the ports, which leave on met3 at the cell's exit side and are labelled there. In the block the sheet that joins the bottom plates of the array
   * - met4
     - router
     - vertical wires and the stubs of the MIM pins, kept off the plates. In the block the tab of the sheet's net and the joins of the dummies' plates
   * - met5
     - block only
     - the straps and bars that join the top plates of the capacitor array, through via4

Placement
---------

A leaf's floorplan is a list of bands from the bottom of the cell. A band holds stacks side by side from the left, and a stack holds rows from the bottom, or the resistor with MIM capacitors over it. A row holds segments, each a run of devices over one tap rail and one body net, written as (kind, body, groups), where kind ``n`` stands for NMOS on the substrate and ``p`` for PMOS in an n-well. Each group is (order, devices, dummies), with one of two orders:

- ``plain`` places each device's units in list order.
- ``centroid`` mirrors the units about the middle of the group. Half of each device's units go to the left in turns, the device with most units first, and are mirrored to the right, so that M1 and M2 of two units each stand M1 M2 M2 M1. Devices with an odd count place their odd unit in the middle, the first two of them outermost and the next two inside those.

With dummies set, the group takes a dummy at each end, of the model, W and L of its neighbour and with all four terminals on the segment's body net. A unit of a device with ``stack`` above one is its series devices side by side. A row may instead be an array, (``"array"``, kind, body, devices, end), which fills two rows of one segment each. Each device of an array needs an even number of transistors and the end device one in each row. The lower row holds a dummy, the devices in centroid order and the end device, the upper row the same order reversed with the dummy at its other end, and each row takes alternate transistors, so a stack of two stands one level in each row. An array without an end device (end ``None``) takes a dummy at both ends of each row instead. A floorplan that leaves out a device of the schematic is refused, and so is one whose local wiring shorts two nets.

Within a segment the devices stand as close as two rules allow, with the source column of one device ``COLUMN_PITCH`` (0.5 um) from the drain column of the next and diffusions ``DIFF_SPACE`` (0.28 um) apart. Segments of a row keep ``SEGMENT_GAP``, 1.8 um between two p segments and 0.8 um between an n and a p segment, and n segments abut. A gate shorter than ``SHORTEST_GATE`` (0.72 um) is refused, because it leaves no room for a via1 on its contact.

Each segment has its tap rail at the bottom (``RAIL_HEIGHT``, 0.41 um), the devices' poly ``RAIL_TO_POLY`` (0.3 um) above it and their gate contacts on top. A p segment's n-well reaches ``NWELL_SURROUND`` (0.18 um) above the gate contacts. When the diffusion of a p device ends more than ``TAP_REACH`` (14 um) above the rail, the segment takes a second n tap ``TAP_GAP`` above its devices, unless the row above shares its well, as the upper row of an array does. Two rows whose segments are all p segments of one body share one well and stand ``ROW_SPACE`` (0.4 um) apart. Otherwise ``row_gap`` sets the upper row's rail at ``ROW_SPACE`` above the top of the row below when neither row has a well, and at ``WELL_TO_DIFF`` plus ``NWELL_SURROUND`` (0.68 um) above it when either has one. When both have a well, the rail also stays ``WELL_SPACE`` plus ``NWELL_SURROUND`` (1.68 um) above the lower well's top. Bands follow the same rule from the highest top and well top of the band below. A band above or below the resistor keeps at least ``RESISTOR_SPACE`` (0.85 um) from it, so that N+ diffusion, the n tap of a p row included, clears the resistor implant (rpm.3, rpm.6 and nsd.5a). Stacks in a band stand ``STACK_GAP`` (2 um) apart.

A resistor stack is written (``"resistor"``, resistor, capacitors). The resistor must be ``res_high_po_0p35`` and is drawn as one serpentine (``snake 1``) of all its units in series, because units drawn apart would each get their own implant, which Magic joins with notches. Each unit takes ``SNAKE_FOLDS`` (4) folds, each fold is the unit's length over four rounded to an even number of internal units, and the folds lie ``SNAKE_PITCH`` (0.83 um) apart. The even fold count puts both ends at the left. The serpentine joins the first net of the first unit to the second net of the last unit. The capacitors must be ``cap_mim_m3_1`` and stand side by side over the serpentine, centred in height and ``MIM_GAP`` (1.15 um) apart, from ``MIM_SHIFT`` (2 um) right of its left edge, so that the resistor's ends reach met3 beside them. The stack reaches as far as the wider of serpentine and plates, and the next stack starts ``STACK_GAP`` past the serpentine or ``MIM_CLEARANCE`` (0.8 um) past the plates, whichever lies further right.

Cell router
-----------

The rails, the bars and the bridges join terminals before routing, and ``pieces`` collects the terminals that these already join, by net. ``Router`` routes a net that has more than one piece or is a port. Each terminal offers up to ``PIN_CHOICES`` (6) pins, spread over its length and far enough apart that any two may be used at once. A pin of a transistor, a rail or the resistor is a via1 on the terminal's met1 at a grid line, with a met2 stub to the nearest track when the via is not on one. A source or drain offers its contact column over the height of the diffusion, and a gate or a rail offers lines at least 1 um apart along its strip. The top plate of a MIM unit offers met4 stubs from its edge to the first free track above or below it, at lines at least 2 um apart, and the bottom plate the same at the middle of its strip.

Every pin is reserved before routing, so that no net runs over another's terminal. A pin too near another net's pin is dropped, and a terminal left without one stops the layout. Nets are routed one at a time, signal nets before vdd and vss, and within each group the smallest span first (width plus height of the pins' box). A net grows a tree from its first terminal, joins the nearest terminal not yet joined each time, and claims each path on the grid. The pins it did not use are released to the other nets.

The search is A* from all nodes of the tree to the pins of the next terminal, with the Manhattan distance to the box around those pins as its estimate. A step along a line costs its length times ``LAYER_COST`` (1.0 on met2 and met3, 1.3 on met4), and a via to the next layer costs ``VIA_COST``, as much as 1.25 um of wire. A search that expands more than ``SEARCH_LIMIT`` (400,000) nodes gives up as if no path existed.

When no free path reaches a terminal, the search is run again with other nets' nodes costing 20,000 more instead of blocking, and the nets on that path are the blockers. The router rips up the blockers and the net, routes the net again, which must then succeed, and queues the blockers ahead of the remaining nets. After ``RIP_UP_ROUNDS`` (40) rip-ups in one cell the layout stops with ``the router could not join`` and the net.

Spacing is kept on the grid rather than in the drawing. A claimed node marks the nodes of its layer on the same track that lie closer than ``CONFLICT`` in x, 0.42 um on met2, 1.1 um on met3 and 0.63 um on met4, and on met4 the tracks above and below as well. Another net may not use a marked node, and on met2 and met4 the same net may not use a second line that close to its own. With the half widths ``METAL_HALF`` (0.14, 0.165 and 0.165 um) and the ``NODE_REACH`` of 0.4 um by which met3 and met4 reach past each node along their line for minimum area, these distances leave 0.14 um between met2 wires, 0.3 um between met3 ends on a track and 0.3 um between met4 wires. A path may still jog on met3 between two close columns of its own net, and the drawing fills the space between them, so that no notch is left.

The grid has no layer below met2, so devices, rails and met1 are no obstacle. The router is blocked by other nets' pins and wires with the nodes they mark, and by the keep-outs of the MIM units. Met3 keeps 1.34 um from each capm (capm.11) and 0.3 um from each plate, and met4 keeps 0.3 um from each plate, counted from the edge of the drawn wire. Met2 may pass under the plates.

A port must also reach met3 on the outermost line at the cell's exit side (``EXIT_SIDES``, right for ``gm_ota`` and left for ``lpf_bias``, the sides that face the block's channel). If its tree holds no met3 node on that line, the router extends the tree to one. The label is a met3 box at the middle one of those nodes, and the ports are numbered in the order of the ``.subckt`` line.

Block
-----

The block takes the two ``gm_ota`` and the ``lpf_bias`` of its schematic and refuses any other subcircuit or count. The leaves are read from their GDS and placed as cells. The transconductors stand one over the other at the left, at least ``OTA_GAP`` (0.5 um) apart, with the upper one's offset rounded up to whole tracks, so that both share one track grid. A channel of ``CHANNEL_LINES`` (10) lines at ``LINE_PITCH`` starts ``CHANNEL_MARGIN`` (1 um) to their right. ``ARRAY_MARGIN`` (1 um) right of the channel the capacitor array stands at the bottom, and the bias cell stands ``BIAS_GAP`` (2 um) above it, moved onto the same track grid.

C1 and C2 must be ``cap_mim_m3_1`` units of one size with their bottom plates on one net. ``array_shape`` takes the fewest lines, then the shortest, that fit the height left under the bias cell and hold both capacitors point-symmetric about the centre of the array (``common_centroid``). Only an odd number of slots admits an odd count, whose odd unit takes the centre. The smaller capacitor spreads evenly over the pairs of slots, the larger takes the rest, and spare slots take dummies on the same centroid. Lines run along y with a dummy at both ends, the capm of neighbouring units in a line keep ``CAPM_SPACE`` (0.84 um) apart, and the plates of neighbouring lines abut, so that the bottom plates join one met3 sheet painted under the array. A dummy's top plate joins its bottom plate on met4.

The top plates reach their nets on met5 straps ``STRAP_WIDTH`` (1.6 um) wide in the gaps between lines. A strap over a plate of the other capacitor would couple ``n1`` to ``vout``, so the straps of the first capacitor of the sizing (C1) take the even gaps and those of the second the odd ones, the gap left of the first line being gap 0. Each unit reaches the strap beside it on a met5 stub to a via4 ``VIA4_INSET`` (1.5 um) inside its top plate, clear of the generator's mimcc, and a unit narrower than 3.39 um is refused. The straps of C1 end on a met5 bar over the bottom row of dummies and those of C2 over the top row. Each bar runs left to a via4 on the landing column, the last channel line that met3 may use left of the capm keep-out. The sheet's net leaves on a met4 tab from that column into the lower dummy of the first line, four tracks below the bar of C1. Other nets' met4 keeps ``PAD_CLEARANCE`` from the via4 pads.

``BlockRouter`` is the same ``Routing`` on a grid of the channel lines and the leaves' exit columns, with the leaves' tracks. Its pins are the leaves' met3 exit points and the met4 landings of the bars and the tab. The leaves' boxes grown by ``CHILD_CLEARANCE`` (0.8 um) are blocked on all three layers except at the exit points, met3 keeps the capm.11 distance from the array, and met3 and met4 keep 0.3 um from the sheet. A port of the block is labelled on met3 at the middle of its net's met3 nodes.

Adding a cell
-------------

A new leaf cell NAME needs:

- a netlist template ``boxtune/templates/NAME.spice.j2``, which ``boxtune netlist`` renders as well. The layout renders it from the cell's section of the sizing, takes the ports and their order from the ``.subckt`` line, and finds each unit by its instance name, ``x<device>_<unit>`` or ``x<device>_<unit>_<level>`` in a stack. A transistor has four nets (d, g, s, b) and a resistor or capacitor two.
- its devices in the committed sizing as ``[NAME.DEVICE]`` tables with ``model``, ``w``, ``l``, ``units`` and, where needed, ``stack``. The sizing is generated, so the tables come from ``boxtune size`` (the device tables of ``sizing.run``). Lengths lie on the 10 nm grid, gates are at least 0.72 um long, and the only resistor is ``res_high_po_0p35`` and the only capacitor ``cap_mim_m3_1``.
- a floorplan list named after the cell in capitals (``LPF_BIAS``) in its own module ``boxtune/layout/NAME.py``, which reads only the committed sizing. Each device of the schematic appears in it once.
- its entries in the cells' table, ``FLOORPLANS`` and ``EXIT_SIDES`` (the side that faces the block's channel), and in ``LEAVES`` and ``CELLS``, which keep the leaves' scripts ahead of the block's.
- a place in the block. ``block`` places the leaves, and is written for two ``gm_ota`` and one ``lpf_bias``, so a new leaf of ``lpf_biquad`` needs its position and its exit columns there.

Its tests go in ``tests/test_layout_NAME.py`` and follow those of ``lpf_bias`` in ``tests/test_layout_lpf_bias.py``. A new W in the sizing reaches the script (``sizing_with`` with ``cell=NAME``), each unit is placed once, each port is labelled on met3 at the exit side in the order of the ``.subckt`` line, each centroid group stands between dummies, the cell keeps within its area, and a sizing without the cell's section is refused. ``test_magic_writes_every_gds`` lists the GDS files it expects and takes the new one.

Modules
-------

The generator is the package ``boxtune/layout/``. Imports run one way, each module over those above it in the table: the devices module imports none of the others, placement imports the devices, routing imports placement, drawing imports routing, and the cells stand over all of them, the block over the leaves.

.. list-table::
   :header-rows: 1

   * - module
     - contains
   * - ``devices.py``
     - the names of the cells (``CELLS``, ``LEAVES``, ``BLOCK``), the geometry constants of the device generators and of the MIM plates, ``LayoutError``, ``units``, the reading of the committed sizing and the schematic (``load_sizing``, ``schematic``), and the placed devices ``Mos``, ``Snake`` and ``Mim``
   * - ``place.py``
     - the row, well and spacing constants, ``Segment``, ``Row``, ``Stack``, ``centroid``, ``array_rows``, ``Builder``, ``build``, the placement functions (``place_row``, ``place_stack``, ``row_gap``, ``place``) and the local wiring (``Nodes``, ``bars``, ``bridge``, ``pieces``)
   * - ``route.py``
     - the routing constants, ``Pin``, ``Grid``, ``Routing``, the cell router ``Router``, the block's router ``BlockRouter`` and ``obstruct``
   * - ``draw.py``
     - ``Drawing``, the drawing of rails, devices, serpentine, MIM units and routes, the port labels, and ``render``, the Magic Tcl script written from its Jinja2 template
   * - ``gm_ota.py``, ``lpf_bias.py``
     - each leaf's floorplan
   * - ``leaf.py``
     - the table of the leaves' floorplans and exit sides, and ``layout``, which builds, places, routes and draws one leaf
   * - ``lpf_biquad.py``
     - the block: the transconductors, the channel, the capacitor array and its straps, the block's obstacles and its drawing
   * - ``__init__.py``
     - the commands that ``boxtune layout`` calls (``script``, ``scripts``, ``run``), over the cells

The cells read only the committed sizing, and no module holds more than about 550 lines. The tests follow the modules: ``tests/test_layout_place.py``, ``test_layout_route.py``, ``test_layout_devices.py``, ``test_layout_gm_ota.py``, ``test_layout_lpf_bias.py`` and ``test_layout_lpf_biquad.py``, with the shared fixtures in ``tests/layout_common.py`` and the Magic run in ``tests/test_layout.py``.
