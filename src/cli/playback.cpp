#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/reduction/response.hpp"
#include "elspread/spice/playback.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <stdexcept>

namespace elspread::cli {

namespace {

// the wrdata columns of each AC run: the full net driven at the near end, then at the far end, then the reduced
const char* playback_vectors[] = {"v(fn_near)", "v(fn_far)", "v(ff_near)", "v(ff_far)",
                                  "v(rn_near)", "v(rn_far)", "v(rf_near)", "v(rf_far)"};

double four_entry_error(const Eigen::Matrix2cd& reference, const Eigen::Matrix2cd& value)
{
    double worst = 0.0;
    for (int row = 0; row < 2; ++row)
        for (int column = 0; column < 2; ++column) {
            double size = std::abs(reference(row, column));
            if (!(size > 0.0)) throw std::runtime_error("an impedance entry of the engine is zero");
            worst = std::max(worst, std::abs(value(row, column) - reference(row, column)) / size);
        }
    return worst;
}

}

int run_playback(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    BuiltModel checked = reduce_and_check(line, system, options, model_order(options));
    std::vector<Setting> settings = playback_settings(line);
    DeckValues values = playback_values(line, *std::min_element(checked.points.begin(), checked.points.end()), checked.highest);
    std::string deck = fill_playback_deck(read_text(options.deck_template), line, settings, values);
    std::string tran_deck = fill_playback_deck(read_text(options.tran_template), line, settings, values);

    write_file(options.output + "/reduced.sp", write_reduced_model(line, checked.model, checked.provenance));
    write_file(options.output + "/full.sp", write_full_ladder(line));
    write_file(options.output + "/playback.sp", deck);
    write_file(options.output + "/playback_tran.sp", tran_deck);
    print("written", options.output + "/playback.sp");
    print("written", options.output + "/playback_tran.sp");
    return 0;
}

int run_playback_check(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Options quiet = options;
    std::cout.setstate(std::ios::failbit);
    BuiltModel checked = reduce_and_check(line, system, quiet, model_order(options));
    std::cout.clear();
    std::vector<Setting> settings = playback_settings(line);
    DeckValues values = playback_values(line, *std::min_element(checked.points.begin(), checked.points.end()), checked.highest);

    Worst reduced_error;
    Worst full_error;
    int rows = 0;
    for (const Setting& setting : settings) {
        std::string path = options.output + "/ac_" + setting.name + ".txt";
        Table table = read_table(path);
        std::vector<std::string> expected = {"frequency"};
        for (const char* vector : playback_vectors) {
            expected.push_back(vector);
            expected.push_back(vector);
        }
        if (table.names != expected) throw InputError(path + ":1: the columns are not the playback vectors");
        for (const auto& row : table.rows) {
            double frequency = row[0];
            if (!(frequency > 0.0)) throw InputError(path + ": a frequency is not positive");
            auto entry = [&](int vector) { return Complex(row[1 + 2 * vector], row[2 + 2 * vector]); };
            Eigen::Matrix2cd full_ngspice, reduced_ngspice;
            full_ngspice << entry(0), entry(2), entry(1), entry(3);
            reduced_ngspice << entry(4), entry(6), entry(5), entry(7);
            Complex s(0.0, 2.0 * M_PI * frequency);
            Eigen::Matrix2cd full_engine = shunted(full_impedance(system, setting.parameters, s), values.shunt_ohm);
            Eigen::Matrix2cd reduced_engine = shunted(reduced_impedance(checked.model, setting.parameters, s), values.shunt_ohm);
            std::string at = line.name + "." + setting.name + "." + format_number(frequency);
            full_error.offer(four_entry_error(full_engine, full_ngspice), at);
            reduced_error.offer(four_entry_error(reduced_engine, reduced_ngspice), at);
            ++rows;
        }
    }

    LogSummary log = read_log(options.output + "/ngspice.log");
    LogSummary tran_log = read_log(options.output + "/ngspice_tran.log");
    auto fall = tran_log.measures.find("fall50");
    if (fall == tran_log.measures.end()) throw std::runtime_error(options.output + "/ngspice_tran.log: no fall50 measure");
    auto start_level = tran_log.measures.find("v(far)");
    if (start_level == tran_log.measures.end()) throw std::runtime_error(options.output + "/ngspice_tran.log: no op level");

    std::string prefix = line.name + ".";
    print(prefix + "ac_points", rows);
    print(prefix + "reduced_worst_at", reduced_error.where());
    print(prefix + "full_worst_at", full_error.where());
    print(prefix + "op_far_v", start_level->second);
    print(prefix + "fall50_s", fall->second);
    print("reduced_rel_err_max", reduced_error.value());
    print("full_rel_err_max", full_error.value());
    print("dc_messages", log.dc_messages + tran_log.dc_messages);
    return 0;
}

}
