// ------------------------------------------------------------------------
// fll.cpp  Phase noise of the FLL's own current reference
// ------------------------------------------------------------------------

#include "fll.h"

#include "table.h"

#include <cmath>

namespace fit {

FllNoise fll_noise(double v_r, double unit_resistor_ohm, double mirror_ratio, int units, double output_hz,
                   double offset_hz, double temperature_c, double gamma,
                   double current_density_a2_per_hz)
{
    constexpr double boltzmann = 1.380649e-23;
    if (v_r <= 0.0 || unit_resistor_ohm <= 0.0 || units < 1 || units > 4)
        throw Error("FLL noise needs V_R, R_u and m = 1 to 4");
    if (mirror_ratio <= 0.0 || mirror_ratio > 1.0)
        throw Error("FLL noise needs a mirror ratio above 0 and at most 1");
    if (current_density_a2_per_hz <= 0.0)
        throw Error("no current noise of the FLL reference");

    const double kt    = boltzmann * (temperature_c + 273.15);
    const double alpha = 1.0 / units;
    const double r0    = unit_resistor_ohm / units;
    const double i_in  = mirror_ratio * v_r / r0;
    const double scale = alpha * alpha * output_hz * output_hz / (offset_hz * offset_hz);

    FllNoise noise;
    noise.input_current_a = i_in;
    noise.paper_dbc_hz    = 10.0 * std::log10(scale * (4.0 * kt * gamma + 4.0 * kt) / (i_in * v_r));
    const double carrier  = output_hz * output_hz / (offset_hz * offset_hz);
    noise.measured_dbc_hz = 10.0 * std::log10(0.5 * carrier * current_density_a2_per_hz / (i_in * i_in));
    return noise;
}

}  // namespace fit
