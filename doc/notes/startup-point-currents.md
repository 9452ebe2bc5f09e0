# Point currents ring under trapezoidal integration

The bias block's own bench read the supply current with EN low as +/-70 nA
instead of a fraction of a nA, because trapezoidal integration rings on the
package inductance. The startup bench reads point currents at 12 us and 40 us
and would carry the same error.

Fix: the startup bench runs with Gear integration (``.option method=gear``).
