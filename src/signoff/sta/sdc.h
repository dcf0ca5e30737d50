// The timing conditions of the GuardbandWatch specification, section 12, in one place: the
// timed path is input ports -> one cell -> output port, constrained to a virtual clock, with POCV.
// Times in ns, capacitance in pF. The generated .sdc and the POCV setting are made from these.
#pragma once

namespace gbw::signoff::sta {

inline constexpr const char* kClockName = "vclk";   // virtual clock (no source pin)
inline constexpr double kClockPeriodNs = 5.0;
inline constexpr double kInputDelayNs = 0.0;        // to kClockName
inline constexpr double kOutputDelayNs = 0.0;       // to kClockName
inline constexpr double kInputTransitionNs = 0.080;  // set_input_transition, the table index
inline constexpr double kOutputLoadPf = 0.020;       // set_load on the output port
inline constexpr double kPocvQuantile = 3.0;         // sta_pocv_quantile
inline constexpr const char* kPocvMode = "normal";   // sta_pocv_mode for the sigma format

}  // namespace gbw::signoff::sta
