Cross-section field solve
=========================

``acaprim.xsection`` solves the electric field in a cut across straight lines and gives the capacitance per unit length between their nets. The lines must run along x. The cut is the vertical line x = x_cut of the layout, and every conductor that it crosses on Metal1 to TopMetal2 becomes a rectangle of the cross-section, with the metal's height and thickness from the kit's stack. Nets are traced through the metals and vias and named by their labels, exactly as the own checks trace them. The substrate surface is a ground plane that belongs to one of the named nets, normally VSS.

The solve is Laplace's equation with a permittivity that is constant within each dielectric layer. It uses first-order triangles (scikit-fem) on a tensor-product grid whose lines pass through every conductor edge and every layer interface, and it holds each conductor's interior at a fixed potential. Each net is put at 1 V in turn with every other net at 0 V, and the charge on every net is read from the reaction of the assembled stiffness matrix at its held nodes. That gives the Maxwell capacitance matrix per unit length in F/m.

Using it
--------

For a bench, ``coupling`` does the whole job and returns farads for a line of the given length:

.. code-block:: python

   from acaprim import xsection

   found = xsection.coupling("build/gds/shield_m3_w1_l300_agg.gds", 300.0, "A", "AGG", ground="VSS")
   print(found.between, found.first_to_ground, found.second_to_ground)

The cut lies at half the length unless you give ``cut=`` in µm, so a line drawn from x = 0 is cut in its middle. The per-unit-length result is multiplied by the length, so line ends, vias and anything else that varies along the line are not included.

.. list-table::
   :header-rows: 1

   * - function
     - takes
     - returns
   * - ``coupling(path, length, first, second, ground="VSS", cut=None)``
     - a GDS with one top cell, the line length in µm, two net labels
     - ``Coupling(between, first_to_ground, second_to_ground)`` in F
   * - ``cross_section(path, cut, nets)``
     - a GDS, the cut in µm, the net labels
     - a list of ``Conductor(net, metal, bottom, top)``, bottom and top being layout y in µm
   * - ``solve(conductors, stack, ground)``
     - conductors, a ``Stack``, the ground net
     - ``Capacitance``: ``matrix`` (Maxwell, F/m), ``between(a, b)`` as a positive number, ``to_ground(a)``
   * - ``kit_stack()``
     - nothing (reads ``$PDK_ROOT``)
     - the kit's typical ``Stack``

The solve prints nothing unless you pass ``verbose=True``, which prints the grid size and the run time. It takes about 0.5 s for a 30 µm wide cross-section on one core.

Every input that the solve cannot judge raises ``CrossSectionError``: a missing or garbled stack file, a layout that cannot be read, a label that no net carries, a named net that the cut does not cross, metal at the cut that belongs to none of the named nets (a floating or unknown conductor), and conductors of two nets that touch or overlap. Touching pieces of one net on one metal are merged.

Stack
-----

The stack is read from the kit's typical ITF stack, in which the layers are listed from top to bottom and each conductor sits at the bottom of the dielectric listed directly above it and is embedded in it. oxTopMetal2 is listed twice, so that two 1.5 µm layers hold the 3 µm TopMetal2. The substrate surface is put at the bottom of fox, the dielectric that holds the diffusion, and Trench is dropped because it lies below that surface. fox, nitride and dummyOx are planar layers, and Activ and GatPoly are left out. The metals then sit where the kit's KLayout 2.5D view has them:

.. list-table::
   :header-rows: 1

   * - metal
     - bottom in the solve (µm)
     - zstart in the 2.5D view (µm)
   * - Metal1
     - 1.08
     - 1.04
   * - Metal2
     - 2.00
     - 2.00
   * - Metal3
     - 3.03
     - 3.03
   * - Metal4
     - 4.06
     - 4.06
   * - Metal5
     - 5.09
     - 5.09
   * - TopMetal1
     - 6.43
     - 6.43
   * - TopMetal2
     - 11.23
     - 11.23

Metal1 differs by the 0.04 µm nitride, which the 2.5D view leaves out. The test holds every metal within 0.05 µm of the view. The air above the stack is carried on up to the top boundary. Every dielectric is planar, so the nitride passivation over TopMetal2 is a flat layer and not a conformal one.

Boundaries and grid
-------------------

The sides and the top of the domain are Neumann boundaries, 100 µm past the outermost conductor and 100 µm above the highest one. Grid lines are 0.02 µm apart at each conductor edge, grow by a quarter of the distance from the nearest edge, and are never more than 2 µm apart.

Accuracy
--------

``tests/test_xsection.py`` holds the solve against these cases:

.. list-table::
   :header-rows: 1

   * - case
     - bound
     - result
   * - parallel plates, one dielectric, sides set so that the field is uniform
     - 0.5 %
     - exact to print precision
   * - two dielectrics in series, and the kit's fox, nitride and dummyOx under a Metal1 plate
     - 0.5 %
     - exact to print precision
   * - stripline, a 2 nm strip midway between planes 2 µm apart, 1 µm to 4 µm wide
     - 2 %
     - 0.7 % to 1.7 % high
   * - mesh halved, the open pair and the TopMetal1 shield cell
     - 2 %
     - at most 0.6 %
   * - both margins doubled
     - 1 %
     - at most 0.4 %
   * - reciprocity, C(a, b) against C(b, a)
     - 1 %
     - equal
   * - Magic on the open pair, coupling
     - a factor of 1.5
     - 3.84 fF solved, 2.87 fF extracted
   * - Magic on the open pair, line to VSS
     - a factor of 1.15
     - 28.7 fF solved, 26.6 fF extracted

The open pair is ``tests/cases/shield_open_build.py``, a 1 µm Metal3 line and its aggressor 4 µm apart over 300 µm, with no shield. The stripline is the only case with a field singularity at a zero-thickness edge, which is why it converges the slowest. Note that the mesh and the margins both make the coupling between two lines read slightly high, by less than 1 % together.

Coupling past a grounded line
-----------------------------

Magic's extraction couples a wire's sidewall only to its nearest neighbour. A grounded line between two wires therefore removes their coupling entirely, although field still reaches past the grounded line through the dielectric above and below it. On the shield cells as they were drawn with side lines and no cover, Magic and the solve gave these couplings:

.. list-table::
   :header-rows: 1

   * - cell
     - C(A, AGG), Magic
     - C(A, AGG), solved
     - C(A, VSS), Magic
     - C(A, VSS), solved
   * - shield_m3_w1_l300_agg
     - 0.014 fF
     - 1.13 fF
     - 41.1 fF
     - 43.3 fF
   * - shield_tm1_w4_l500_agg
     - 0
     - 2.05 fF
     - 139 fF
     - 121 fF

Even on the open pair, where nearest-neighbour coupling applies, Magic's sidewall term for Metal3 (37.7 aF/µm divided by the spacing) reads 25 % below the solve at a 4 µm spacing. You should therefore take the larger of the extracted and the solved coupling wherever a grounded line stands between two wires.
