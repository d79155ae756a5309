Ageing model
============

Lagwear ages a cell by raising the threshold voltage magnitude of each of its
transistors. The shift follows a power law in effective stress time, and an
Arrhenius factor scales that time with temperature. You choose the model
constants, the temperatures, the ages and the stress fractions in an ageing
specification. The shipped one is ``ageing/bti_worst_case.toml``.

Threshold shift
---------------

The shift of one transistor after an age *t* at a temperature *T* is::

    dVth(s, t, T) = dVth_ref * (s * AF(T) * t / t_ref) ** n
    AF(T)         = exp((Ea / k) * (1 / T_ref - 1 / T))

Both temperatures in ``AF`` are in kelvin (Celsius plus 273.15), and *k* is the
Boltzmann constant, 8.617333262e-5 eV/K. ``dVth`` is a magnitude. It makes
``|Vth|`` larger for both device types. An age of zero or a stress fraction of zero
gives a shift of exactly zero.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - dVth_ref, pMOS
     - 0.16 V
     - Temperature-accelerated BTI aging and guard-banding, the HotAging study, section II.B
   * - dVth_ref, nMOS
     - 0.11 V
     - HotAging study, section II.B
   * - t_ref
     - 10 years
     - HotAging study, section II.B
   * - T_ref
     - 125 C
     - HotAging study, sections II.B and II.E
   * - Ea
     - 0.58 eV
     - HotAging study, section II.E
   * - n
     - 1/6 by default, 0.10 to 0.20 accepted
     - Circuit aging analysis and optimization talk, section "Circuit-level
       analysis of aging", which gives BTI growing as t to the n with n about
       0.1 to 0.2. The default of 1/6 is a value inside that range.
   * - s
     - 0 to 1, per input and device type
     - your ageing specification

Lagwear shifts the threshold only. Section II.B of the HotAging study also gives
a mobility degradation for the same 10 years at 125 C, and Lagwear does not
apply it.

Why the printed acceleration factor is not used
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Section II.E of the HotAging study prints the acceleration factor as
``exp((Ea / k) * (T - T0) / T)``. Since ``(T - T0) / T`` equals
``T0 * (1 / T0 - 1 / T)``, that exponent is T0 times the Arrhenius exponent and
has the unit kelvin. At 25 C it comes to about -2257, so a part at room
temperature would not age at all. Lagwear uses the Arrhenius ratio given above,
which is dimensionless.

Hand values
~~~~~~~~~~~

With n = 1/6 and s = 1 the model gives the values below. The tests in
``tests/test_bti.py`` hold the code to the shifts within 0.05 mV and to the
acceleration factor within 0.1%.

.. list-table::
   :header-rows: 1

   * - Case
     - AF
     - pMOS shift
     - nMOS shift
   * - 125 C, 10 years
     - 1
     - 160.0 mV
     - 110.0 mV
   * - 25 C, 10 years
     - 3.448e-3
     - 62.2 mV
     - 42.8 mV
   * - 125 C, 1 year
     - 1
     - 109.0 mV
     - 74.9 mV
   * - 25 C, 1 year
     - 3.448e-3
     - 42.4 mV
     - 29.1 mV

Stress fractions
----------------

A pMOS is stressed while its gate is low and an nMOS while its gate is high.
Each transistor therefore takes the stress fraction of the net on its gate for
its own device type, and you give each input a pMOS and an nMOS fraction. One
number sets both.

The default is 1 for both device types on every input, the specification's
stated stress case, although no real input holds both levels at once. A
transistor whose gate is on an internal net is taken as fully stressed
(s = 1), because this release does not derive internal fractions from the
cell's states.

Full stress on both device types is not a bound on the delay. An aged device
that opposes the switching one moves the switching threshold, and at slow input
edges a cell aged on one device type only can be slower than one aged on both.
A probe at 125 C and 10 years found inv_1 54 ps slower with pMOS-only stress
than with both types aged, at a 1.5 ns slew and 0.5 fF, and the dfrtp_4 clock
to Q delay 20 ps slower with nMOS-only stress on its inputs. The libraries
therefore carry the specification's stress case and are not a worst case or a
bound. The single-type profiles are data for the derate study, which writes no
library from them. A bound for paths needs each transistor's stress derived
from the states that the cell holds, which is left to the duty-cycle release.

How the shift reaches the netlist
---------------------------------

The sky130 devices in these cells (``nfet_01v8``, ``special_nfet_01v8`` and
``pfet_01v8_hvt``) are subcircuits whose inner BSIM4 instance already sets
``delvto`` from the kit's own expression, and ngspice drops a ``delvto`` given
on the X line without a message. Lagwear therefore writes each shift as a
voltage source in series with the transistor's gate. The source of an nMOS
lowers its gate by the shift, and the source of a pMOS raises its gate by the
shift, so both devices see a larger ``|Vth|``. Only the gate terminal moves to the
new node, and every other element on the net stays where it was. Fresh
netlists carry the same sources at 0 V, so fresh and aged decks differ only in
the source values::

    X2 a_1283_21 a_1108_47__X2 a_1462_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.06405 ps=0.725 w=0.42 l=0.15
    VX2 a_1108_47__X2 a_1108_47 DC -0.1100

Temperatures above the reference
--------------------------------

The data behind the model stop at T_ref, 125 C. Lagwear accepts a higher
temperature, such as the study's 130 C point, and sets the corner's
``extrapolated`` flag. Every report, Liberty comment and datasheet that uses
such a corner says "extrapolated above 125 C".

Specification file
------------------

The shipped specification reads::

    [model]
    pmos_reference_shift_v = 0.16
    nmos_reference_shift_v = 0.11
    reference_years = 10
    reference_celsius = 125
    activation_ev = 0.58
    exponent = 0.16666666666666666   # n = 1/6

    [process]
    name = "tt"
    vdd = 1.8
    temperatures_c = [25, 125]

    [ages]
    fresh = 0
    1y = 1
    10y = 10

    [stress]
    default = 1.0   # every input stressed on both device types

To set fractions for the inputs of one cell, add a table named after the cell.
A number sets both device types, and an inline table sets each::

    [stress.sky130_fd_sc_hd__dfrtp_4]
    D = 0.5
    RESET_B = {pmos = 0.1, nmos = 0.9}

An input that the file does not name takes ``stress.default``. A transistor
whose gate is on an internal net takes ``stress.internal``, which is 1 for
both device types unless you set it, as in the study profiles below.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Required
   * - ``model.pmos_reference_shift_v``
     - pMOS shift at t_ref and T_ref in volts, above 0
     - yes
   * - ``model.nmos_reference_shift_v``
     - nMOS shift at t_ref and T_ref in volts, above 0
     - yes
   * - ``model.reference_years``
     - t_ref in years, above 0
     - yes
   * - ``model.reference_celsius``
     - T_ref in degrees Celsius
     - yes
   * - ``model.activation_ev``
     - Ea in eV, above 0
     - yes
   * - ``model.exponent``
     - n, from 0.10 to 0.20
     - no, 1/6
   * - ``process.name``
     - process section of the device models, lower case, such as ``"tt"``
     - yes
   * - ``process.vdd``
     - supply in volts, at most two decimals
     - yes
   * - ``process.temperatures_c``
     - array of whole degrees Celsius, each listed once
     - yes
   * - ``ages.NAME``
     - age in years, 0 or more, under a name of letters, digits and underscores
     - at least one
   * - ``stress.default``
     - fraction from 0 to 1, or ``{pmos = ..., nmos = ...}``
     - no, 1.0
   * - ``stress.internal``
     - fraction from 0 to 1, or ``{pmos = ..., nmos = ...}``, for gates on internal nets
     - no, 1.0
   * - ``stress.CELL.PIN``
     - fraction from 0 to 1, or ``{pmos = ..., nmos = ...}``
     - no

The reader refuses a missing key, a key it does not know, a value of the wrong
type, a value outside its range, and a file that is missing or is not valid
TOML. Its error names the file and the key, for example::

    ageing/bti_worst_case.toml: model.exponent: n = 0.21 is outside 0.1 to 0.2

Corners
-------

The specification makes one corner for every temperature with every age, in
the order of the file. A corner's name is the process, the temperature, the
supply and the age, in the kit's style.

.. list-table::
   :header-rows: 1

   * - Field
     - Written as
     - Examples
   * - Temperature
     - three characters and ``C``, with ``n`` for a minus sign
     - ``025C``, ``125C``, ``n40C``
   * - Supply
     - volts, ``v`` for the point, two decimals
     - ``1v80``
   * - Age
     - the name from ``[ages]``
     - ``fresh``, ``1y``, ``10y``

The shipped specification gives the six corners ``tt_025C_1v80_fresh``,
``tt_025C_1v80_1y``, ``tt_025C_1v80_10y``, ``tt_125C_1v80_fresh``,
``tt_125C_1v80_1y`` and ``tt_125C_1v80_10y``.
