#pragma once

#include "cli/options.hpp"

namespace elspread::cli {

int run_moments(const Options& options);
int run_passivity(const Options& options);
int run_reduce(const Options& options);
int run_netlist(const Options& options);
int run_response(const Options& options);
int run_band(const Options& options, double from_hz);

int run_playback(const Options& options);
int run_playback_check(const Options& options);

int run_sample(const Options& options);
int run_montecarlo(const Options& options);
int run_montecarlo_check(const Options& options);

int run_transient(const Options& options);
int run_transient_floors(const Options& options);
int run_transient_check(const Options& options);

int run_pad_netlist(const Options& options);
int run_pad_extracted(int argc, char** argv);
int run_pad_decks(int argc, char** argv);
int run_pad_measures(int argc, char** argv);
int run_pad_deviation(int argc, char** argv);
int run_pad_readback(int argc, char** argv);
int run_pad_between(int argc, char** argv);
int run_pad_between_check(int argc, char** argv);
int run_pad_release(int argc, char** argv);
int run_pad_view_arcs(int argc, char** argv);
int run_pad_second(int argc, char** argv);
int run_pad_second_check(int argc, char** argv);
int run_pad_high_impedance(int argc, char** argv);
int run_pad_high_impedance_check(int argc, char** argv);
int run_corners(const Options& options);
int run_pad_liberty(int argc, char** argv);
int run_pad_median(int argc, char** argv);
int run_pad_path(int argc, char** argv);
int run_board_core(int argc, char** argv);
int run_pad_path_check(int argc, char** argv);
int run_route(int argc, char** argv);
int run_core_path(int argc, char** argv);
int run_core_path_check(int argc, char** argv);
int run_core_wires(int argc, char** argv);
int run_core_wires_check(int argc, char** argv);
int run_core_spef(int argc, char** argv);
int run_core_spef_readback(int argc, char** argv);
int run_core_corner(int argc, char** argv);
int run_spef(int argc, char** argv);
int run_spef_readback(int argc, char** argv);

}
