Leaf schematics
===============

The eight leaf cells are drawn in xschem on the kit's symbols.
Each stack stands upright with the PMOS devices above the NMOS devices, VDD at the top and VSS at the bottom, and the signal flows from left to right.
Wires join the pins, and a net label is used only where a net jumps, such as a feedback from a later stage or an input shared by both halves of a gate.
The reason for each size is written beside its device.

The ring and the clock repeat one stage each, so that stage is a cell of its own, drawn once and instanced.

.. list-table::
   :header-rows: 1

   * - cell
     - contains
     - instances
   * - ``rastim_ring_stage``
     - gated inverter with its rail switches, both reset devices and the tap buffer
     - 13 in ``rastim_ring``
   * - ``rastim_delay_stage``
     - starved inverter
     - 9 in ``rastim_clock``

An even ring stage ties ``CLEAR`` to ``RST`` and ``PRESETB`` to ``VDD``, and an odd stage ties ``CLEAR`` to ``VSS`` and ``PRESETB`` to ``RSTB``.
Inside the flattened ring, a net of stage ``k`` is named ``xring.xk.NET`` (for example ``xring.x0.p``), while ``ENB``, ``ENI``, ``RSTB`` and ``S0`` to ``S12`` keep their names at the ring level.

The estimated wire loads (``Cw``) are drawn as a row of capacitors below each cell.
They are ideal capacitors, so the Makefile strips them from the netlist that LVS compares with the drawn core.
The gating cell's loads come from the extraction of the drawn core.

Netlisting
----------

``make netlists`` writes ``build/spice/rastim_CELL.spice`` from each schematic.
The ring and the clock netlists carry the stage subcircuit below the top one.
xschem finds the stage symbols through ``XSCHEM_USER_LIBRARY_PATH``, which the Makefile points at ``xschem/``.
To open or plot the ring or the clock yourself, set it the same way:

.. code-block:: sh

   mkdir -p ~/.xschem
   XSCHEM_USER_LIBRARY_PATH=$PWD/xschem xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
       --tcl 'set undo_type memory' xschem/rastim_ring.sch

The F stage, R stage, XNOR, gating and order cells stay flat, because the layout script reads their devices and nets by name.

Equality with the replaced netlists
-----------------------------------

The drawn schematics replaced schematics that a script had written from device tables.
Before any change, ``make netlists`` was run and its eight netlists were kept as the reference.
After the redraw, each new netlist was compared with its reference by netgen, with the kit's setup file, which flattens the stage subcircuits of the ring and the clock:

.. code-block:: sh

   netgen -batch lvs "old/rastim_CELL.spice rastim_CELL" "build/spice/rastim_CELL.spice rastim_CELL" \
       $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

The kit's setup compares width and length but not the junction areas and perimeters, and it merges parallel devices.
The device lines were therefore also compared as text after sorting, so that every device, size, junction area, wire load and connection is checked.
For the ring and the clock, the stages were first flattened with each stage net renamed to its old name (``xk.P`` to ``Pk``, ``xk.OUT`` to ``Sk``, the delay stage's ``P`` and ``N`` to ``SkP`` and ``SkN``).

.. list-table::
   :header-rows: 1

   * - cell
     - netgen
     - devices in netgen (both sides)
     - sorted device lines
   * - ``rastim_fstage``
     - Circuits match uniquely
     - 39
     - identical
   * - ``rastim_rstage``
     - Circuits match uniquely
     - 42
     - identical
   * - ``rastim_xnor``
     - Circuits match uniquely
     - 26
     - identical
   * - ``rastim_gate``
     - Circuits match uniquely
     - 57
     - identical
   * - ``rastim_order``
     - Circuits match uniquely
     - 75
     - identical
   * - ``rastim_bias``
     - Circuits match uniquely
     - 13 (parallel units merged)
     - identical
   * - ``rastim_ring``
     - Circuits match uniquely, 13 stages flattened
     - 221
     - identical
   * - ``rastim_clock``
     - Circuits match uniquely, 9 stages flattened
     - 102
     - identical

The device entries of every schematic are kept in the order of the replaced netlists.
The netlists of the six flat cells are therefore the same byte for byte (``cmp`` reports no difference), and the ring and the clock flatten to the old order of their transistors.
They keep every device name and internal net name, and their port lists are unchanged, so the layout script and LVS of the drawn core read them as before.
