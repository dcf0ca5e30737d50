// Input pin capacitance from a simulated current (docs/pincap.md): the charge a source delivers
// over a window is the integral of its current, and the
// pin's capacitance for one input edge is that charge's magnitude divided by the supply.
#pragma once
#include <string>
#include <vector>

namespace gbw::measure {

// The integral of the waveform (t, i) from t0 to t1 (seconds; i in A gives C): the trapezoidal
// rule over the simulator's own time points inside the window, with the window's edges placed by
// linear interpolation of i inside their intervals (a time point on an edge is used as it is).
// The trapezoid is exact for the piecewise-linear current between the time points, which is how
// the transient's own results read between them. Throws gbw::Error naming `where` when the
// vectors differ in length or hold fewer than two points, the times do not increase, a value is
// not finite, t1 <= t0, or the window reaches outside the run ([t.front(), t.back()]).
double integrate(const std::vector<double>& t, const std::vector<double>& i, double t0, double t1, const std::string& where);

// The capacitance (pF) of a pin whose source delivered `charge_c` coulombs over one full input
// edge of `supply_v` volts: |charge| / supply (a falling input's charge is negative; its
// magnitude is used). Throws for a supply that is not positive or a charge that is not finite.
double capacitancePf(double charge_c, double supply_v);

}  // namespace gbw::measure
