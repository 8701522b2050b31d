#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/transient.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"
#include "elspread/timing/pad.hpp"
#include "elspread/timing/sta_log.hpp"
#include "elspread/timing/table.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

namespace elspread::cli {

namespace {

ArcChoice view_choice(const std::string& cell, const PadArcType& type)
{
    return {cell, type.pin, type.related_pin, type.timing_type, "", type.transitions};
}

// One arc of a timing view with the external loads of each table: its index less the pin's own
// capacitance of the table's edge, which OpenSTA adds to the load on PAD.
struct ViewArc {
    TimingArc tables;
    std::vector<double> rise_loads;
    std::vector<double> fall_loads;
};

ViewArc view_arc(const Liberty& view, const LibertyHeader& header, const std::string& cell, const PadArcType& type)
{
    ViewArc arc;
    arc.tables = read_timing_arc(view, header, view_choice(cell, type));
    bool on_pad = std::string(type.pin) == pad_pin_name;
    double rise_pin = on_pad ? pin_capacitance(view, header, cell, type.pin, "rise") : 0.0;
    double fall_pin = on_pad ? pin_capacitance(view, header, cell, type.pin, "fall") : 0.0;
    arc.rise_loads = arc.tables.cell_rise.loads;
    for (double& load : arc.rise_loads) load -= rise_pin;
    arc.fall_loads = arc.tables.cell_fall.loads;
    for (double& load : arc.fall_loads) load -= fall_pin;
    return arc;
}

// Two external load grids are one when each pair of points agrees to the digits a Liberty prints.
bool same_grid(const std::vector<double>& first, const std::vector<double>& second)
{
    if (first.size() != second.size()) return false;
    double scale = std::max(std::abs(first.back()), std::abs(second.back()));
    for (std::size_t k = 0; k < first.size(); ++k)
        if (std::abs(first[k] - second[k]) > index_digits_tolerance * scale) return false;
    return true;
}

std::string number_list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ",") + exact_number(value);
    return text;
}

}

// The points between the grid points of each arc that a pad's timing view holds, as lists for
// pad-decks: the middle of every interval of the slews and of the external loads, and the top of each
// range the view serves where it lies past the last point. The arcs to PAD share one deck's lists, so
// their grids must agree.
int run_pad_between(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--liberty", "--cell", "--slew-top", "--load-top", "--input-load-top"},
                                  {"--liberty", "--cell", "--slew-top", "--load-top", "--input-load-top"});
    Liberty view = read_liberty_file(named["--liberty"]);
    LibertyHeader header = read_header(view);
    std::string cell = named["--cell"];
    double slew_top = positive("--slew-top", named["--slew-top"]);
    double load_top = positive("--load-top", named["--load-top"]);
    double input_load_top = positive("--input-load-top", named["--input-load-top"]);

    std::string arcs;
    const PadArcType* first_on_pad = nullptr;
    ViewArc pad_grid;
    for (const PadArcType& type : pad_arc_types()) {
        bool held = holds_timing_arc(view, view_choice(cell, type));
        print(type.name, held ? "held" : "absent");
        if (!held) continue;
        arcs += (arcs.empty() ? "" : ",") + std::string(type.name);
        ViewArc arc = view_arc(view, header, cell, type);
        if (!same_grid(arc.rise_loads, arc.fall_loads) ||
            arc.tables.cell_rise.slews != arc.tables.cell_fall.slews)
            throw InputError(named["--liberty"] + ": the " + type.name + " arc's rising and falling tables lie on different grids");
        if (type.kind == PadArcKind::input) {
            print("input_slews", number_list(points_between(arc.tables.cell_rise.slews, slew_top)));
            print("input_loads", number_list(points_between(arc.rise_loads, input_load_top)));
            continue;
        }
        if (!first_on_pad) {
            first_on_pad = &type;
            pad_grid = arc;
            print("slews", number_list(points_between(arc.tables.cell_rise.slews, slew_top)));
            print("loads", number_list(points_between(arc.rise_loads, load_top)));
            continue;
        }
        if (arc.tables.cell_rise.slews != pad_grid.tables.cell_rise.slews || !same_grid(arc.rise_loads, pad_grid.rise_loads))
            throw InputError(named["--liberty"] + ": the " + type.name + " arc's grid differs from the " + first_on_pad->name +
                             " arc's, and one deck runs both");
    }
    print("arcs", arcs.empty() ? "none" : arcs);
    return 0;
}

// Each arc of a pad's timing view, as OpenSTA looks it up (report_dcalc at the run's input slew and
// external load), against the transistor runs at points between its grid points, as |view - run| over
// max(5% of the run, 2 ps). A point on a grid slew or load of the view, an arc the view does not hold, a
// missing log or a garbled one fails.
int run_pad_between_check(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--liberty", "--cell", "--runs", "--logs", "--csv"},
                                  {"--liberty", "--cell", "--runs", "--logs"});
    Liberty view = read_liberty_file(named["--liberty"]);
    LibertyHeader header = read_header(view);
    std::string cell = named["--cell"];
    std::string runs = named["--runs"];
    std::string settings_path = runs + "/settings.txt";
    Named settings = read_named_settings(settings_path);
    if (setting(settings, settings_path, "cell") != cell)
        throw InputError(settings_path + ":0: the runs are of " + setting(settings, settings_path, "cell") + ", not " + cell);

    std::ostringstream table;
    table << "cell,arc,table,slew_ns,load_pf,run_ns,view_ns,rel_err,err_ratio\n";
    Worst worst;
    Worst worst_share;
    int points = 0;
    for (const std::string& name : split_list(setting(settings, settings_path, "arcs"))) {
        const PadArcType& type = pad_arc_type(name);
        if (!holds_timing_arc(view, view_choice(cell, type)))
            throw InputError(named["--liberty"] + " holds no " + name + " arc of " + cell + ", whose runs are in " + runs);
        ViewArc arc = view_arc(view, header, cell, type);
        Worst arc_worst;
        std::vector<PadMeasure> measures = read_arc_rows(runs + "/" + name + ".csv", type);
        for (std::size_t index = 0; index < measures.size(); ++index) {
            const PadMeasure& measure = measures[index];
            std::string at = name + " at " + format_number(measure.slew * 1e9) + " ns and " + format_number(measure.load * 1e12) + " pF";
            if (on_index(arc.tables.cell_rise.slews, measure.slew) || on_index(arc.rise_loads, measure.load) ||
                on_index(arc.fall_loads, measure.load))
                throw InputError(runs + "/" + name + ".csv:" + std::to_string(measure.line_number) + ": the " + at +
                                 " lies on a grid line of the view, which its runs saw");
            std::string log = named["--logs"] + "/sta_" + name + "_" + std::to_string(index) + ".log";
            StaArc read = read_sta_dcalc(log, type, measure.slew);
            struct Entry {
                const char* table;
                double run;
                double view;
            };
            std::vector<Entry> entries = {{"cell_rise", measure.cell_rise, read.rise_delay},
                                          {"cell_fall", measure.cell_fall, read.fall_delay}};
            if (type.transitions) {
                entries.push_back({"rise_transition", measure.rise_transition, read.rise_slew});
                entries.push_back({"fall_transition", measure.fall_transition, read.fall_slew});
            }
            for (const Entry& entry : entries) {
                double ratio = error_ratio(entry.run, entry.view);
                double share = entry.view / entry.run - 1.0;
                std::string where = std::string(entry.table) + " of " + at + ": run " + format_number(entry.run * 1e9) +
                                    " ns, view " + format_number(entry.view * 1e9) + " ns";
                arc_worst.offer(ratio, where);
                worst.offer(ratio, cell + " " + where);
                worst_share.offer(std::abs(share), cell + " " + where);
                table << cell << "," << name << "," << entry.table << "," << exact_number(measure.slew * 1e9) << ","
                      << exact_number(measure.load * 1e12) << "," << exact_number(entry.run * 1e9) << ","
                      << exact_number(entry.view * 1e9) << "," << exact_number(share) << "," << exact_number(ratio) << "\n";
            }
            ++points;
        }
        print(name + ".err_ratio_max", arc_worst.value());
        print(name + ".worst", arc_worst.where());
    }
    if (worst.empty()) throw InputError(runs + " holds no run of any arc");
    print("points", points);
    print("rel_err_max", worst_share.value());
    print("err_ratio_max", worst.value());
    print("worst", worst.where());
    if (named.count("--csv")) write_file(named["--csv"], table.str());
    return 0;
}

}
