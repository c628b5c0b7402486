#include <CLI/CLI.hpp>
#include <algorithm>
#include <filesystem>
#include <future>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <iomanip>
#include <iostream>

#include "vardo/cellgen.hpp"
#include "vardo/char_seq.hpp"
#include "vardo/liberty.hpp"
#include "vardo/netlist.hpp"
#include "vardo/specify.hpp"
#include "vardo/template.hpp"
#include "vardo/text.hpp"
#include "vardo/window.hpp"

namespace {

std::string env(const char* name) {
  const char* v = std::getenv(name);
  return v ? v : "";
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"vardo: sizing and layout loop of the vardo12 SKY130 cell library"};
  app.require_subcommand(1);
  std::string root = ".";
  std::string z3 = ".venv/bin/z3";
  auto* layout = app.add_subcommand("layout", "build one cell from its committed placement: cells/CELL/CELL.spice -> build/mag/CELL.mag");
  std::string cell;
  layout->add_option("cell", cell, "cell name")->required();
  layout->add_option("--root", root, "project root");
  layout->add_option("--z3", z3, "the z3 binary (z3-solver's, in .venv)");

  auto* place = app.add_subcommand("place", "search one cell's placement, write its * vardo place lines into the schematic and build it");
  vardo::cellgen::LayoutOptions opts;
  bool no_proof = false;
  place->add_option("cell", cell, "cell name")->required();
  place->add_option("--root", root, "project root");
  place->add_option("--z3", z3, "the z3 binary (z3-solver's, in .venv)");
  place->add_option("--rlimit", opts.descent_rlimit, "z3 rlimit of every query below the first layout's width (tests)");
  place->add_flag("--no-proof", no_proof, "stop the descent at the first width the staged search misses");
  place->add_option("--first-width", opts.first_width, "first width tried, in sites (default: from the lower bound)");

  auto* window = app.add_subcommand("window", "a threshold cell's load window at one corner, on its extracted netlist");
  vardo::window::Options wopts;
  wopts.netlist = env("SIGNOFF_NETLIST");
  wopts.header = env("SIGNOFF_HEADER");
  wopts.dir = env("SIGNOFF_DIR");
  const std::string vdd = env("SIGNOFF_VDD");
  window->add_option("cell", wopts.cell, "cell name")->required();
  window->add_option("--root", wopts.root, "project root");
  window->add_option("--netlist", wopts.netlist, "extracted netlist (default $SIGNOFF_NETLIST)");
  window->add_option("--header", wopts.header, "models and corner (default $SIGNOFF_HEADER)");
  window->add_option("--dir", wopts.dir, "run folder (default $SIGNOFF_DIR)");
  window->add_option("--vdd", wopts.vdd, "supply in V (default $SIGNOFF_VDD)");
  window->add_option("--from", wopts.from, "sweep start, a factor of the drawn W");
  window->add_option("--to", wopts.to, "sweep end, a factor of the drawn W");
  window->add_option("--scan", wopts.scan, "scan points");
  window->add_option("--drawn", wopts.drawn_um, "judge this load W in um instead of the netlist's");
  window->add_option("--ngspice", wopts.ngspice, "the ngspice binary");
  window->add_flag("--joint-only", wopts.joint_only, "several loads: only the window of one scale on all of them");

  auto* centre = app.add_subcommand("centre", "set a threshold cell's load at the middle of its common window (writes the schematic)");
  std::string centre_cell, sims;
  std::vector<std::string> corners = {"tt_025C_1v80", "ss_100C_1v60"};
  centre->add_option("cell", centre_cell, "cell name")->required();
  centre->add_option("sims", sims, "the output of `signoff sim` for the cell's window bench at each corner")->required();
  centre->add_option("--root", root, "project root");
  centre->add_option("--corner", corners, "corners of the common window");
  std::string centre_bench;
  centre->add_option("--bench", centre_bench, "the bench whose lines are read")->required();
  // CHAR
  auto* chars = app.add_subcommand("char", "Liberty of the named cells at each corner, on their extracted netlists: views/lib/vardo12__CORNER.lib");
  std::vector<std::string> char_cells, char_corners;
  std::string char_limits = "signoff/vardo12.limits.toml", char_dir = "build/char", char_out = "views/lib", char_ngspice = "ngspice";
  chars->add_option("cells", char_cells, "every cell of the library, by full name")->required();
  chars->add_option("--corner", char_corners, "a [[corner]] of the limits file (repeatable)")->required();
  chars->add_option("--root", root, "project root");
  chars->add_option("--limits", char_limits, "the limits file that holds the corners");
  chars->add_option("--dir", char_dir, "run folders, one a corner and cell");
  chars->add_option("--out", char_out, "where the libraries are written");
  chars->add_option("--ngspice", char_ngspice, "the ngspice binary");
  bool char_update = false;
  chars->add_flag("--update", char_update, "replace the named cells in the libraries already written, and keep the others");
  // SPECIFY
  auto* spec = app.add_subcommand("specify", "each cell's Verilog model with specify delays from a typical and a slow library: DIR/CELL.v");
  std::string spec_typical, spec_slow, spec_out;
  std::vector<std::string> spec_without;
  spec->add_option("--typical", spec_typical, "the typical corner's library (min and typ)")->required();
  spec->add_option("--slow", spec_slow, "the slow corner's library (max)")->required();
  spec->add_option("--out", spec_out, "where the models are written")->required();
  spec->add_option("--root", root, "project root");
  spec->add_option("--no-model", spec_without, "a cell of the library that has no Verilog model (repeatable)");

  // FLOP CONSTRAINTS
  auto* flop = app.add_subcommand("constraints", "the toggle flop's Liberty constraints at one slew, simulated on its extracted netlist");
  std::string flop_lib, flop_netlist = env("SIGNOFF_NETLIST"), flop_dir = env("SIGNOFF_DIR"), flop_corner = env("SIGNOFF_CORNER");
  size_t flop_slew = 1;
  flop->add_option("--corner", flop_corner, "a [[corner]] of the limits file (default $SIGNOFF_CORNER)");
  flop->add_option("--limits", char_limits, "the limits file that holds the corners");
  flop->add_option("--lib", flop_lib, "the corner's library (default views/lib/vardo12__CORNER.lib)");
  flop->add_option("--netlist", flop_netlist, "extracted netlist (default $SIGNOFF_NETLIST)");
  flop->add_option("--dir", flop_dir, "run folder (default $SIGNOFF_DIR)");
  flop->add_option("--slew", flop_slew, "index of the constraint slew");
  flop->add_option("--root", root, "project root");
  CLI11_PARSE(app, argc, argv);
  opts.prove = !no_proof;
  try {
    if (*window) {
      if (wopts.vdd == 0 && !vdd.empty()) wopts.vdd = std::stod(vdd);
      const auto cell_result = vardo::window::measure_cell(wopts);
      std::cout << std::setprecision(6);
      if (!wopts.joint_only) std::cout << "margin_pct = " << cell_result.margin << "\n";
      for (size_t j = 0; j < cell_result.windows.size(); ++j) {
        const auto& r = cell_result.windows[j];
        // one load: the plain names that make centre reads
        const std::string at = cell_result.windows.size() == 1 ? "" : "_" + cell_result.loads[j];
        std::cout << "w_drawn_um" << at << " = " << r.drawn_um << "\nw_lo_um" << at << " = " << r.lo_um << "\nw_hi_um" << at
                  << " = " << r.hi_um << "\nvf_at_lo_v" << at << " = " << r.f_at_lo << "\nvf_at_hi_v" << at << " = " << r.f_at_hi
                  << "\n";
        if (cell_result.windows.size() > 1) std::cout << "margin_pct" << at << " = " << r.margin << "\n";
      }
      if (cell_result.has_joint) {
        const auto& r = cell_result.joint;
        std::cout << "scale_lo = " << r.lo_um / r.drawn_um << "\nscale_hi = " << r.hi_um / r.drawn_um << "\nscale_margin_pct = " << r.margin
                  << "\n";
      }
      if (cell_result.biased) std::cout << "vbp_v = " << cell_result.vbp << "\n";
    }
    if (*centre) {
      namespace W = vardo::window;
      const std::string path = root + "/cells/" + centre_cell + "/" + centre_cell + ".spice";
      const auto sc = vardo::netlist::read_subckt(path);
      if (!sc.threshold_m && sc.aggregate.empty()) throw W::WindowError(centre_cell + ": no '* vardo threshold' or '* vardo aggregate' line");
      std::ifstream sim_in(sims), sch_in(path);
      if (!sim_in) throw W::WindowError("cannot read " + sims);
      std::stringstream sim_text, sch_text;
      sim_text << sim_in.rdbuf();
      sch_text << sch_in.rdbuf();
      const std::string& bench = centre_bench;
      const bool one = sc.aggregate.empty();
      std::vector<W::Edges> edges;
      for (const auto& c : corners) {
        edges.push_back(one ? W::read_edges(sim_text.str(), bench, c) : W::read_edges(sim_text.str(), bench, c, "scale_lo", "scale_hi"));
        std::cout << centre_cell << " " << c << ": window " << edges.back().lo << " to " << edges.back().hi << (one ? " um\n" : " of the drawn loads\n");
      }
      std::string text = sch_text.str();
      if (one) {
        const auto asked = sc.fingers.find(sc.load);
        const double w = W::centre(edges, asked == sc.fingers.end() ? 0 : asked->second);
        text = W::set_load(text, sc.load, w);
        std::cout << centre_cell << ": load " << sc.load << " W = " << w << " um\n";
      } else {
        // one scale on every load, each rounded to its fingers' grid
        const double scale = W::centre_scale(edges);
        for (const auto& [name, weight] : sc.aggregate)
          for (const auto& d : sc.devices)
            if (d.name == name) {
              const double w = W::fold_round(d.w / 200.0 * scale);
              text = W::set_load(text, name, w);
              std::cout << centre_cell << ": load " << name << " W = " << w << " um (scale " << scale << ")\n";
            }
      }
      std::ofstream(path) << text;
      std::cout << centre_cell << ": written to " << path << "\n";
    }
    if (*chars) {
      namespace L = vardo::liberty;
      const std::string pdk = env("PDK_ROOT");
      if (pdk.empty()) throw L::LibertyError("PDK_ROOT is not set");
      std::vector<L::Corner> corners_read;
      for (const auto& name : char_corners) corners_read.push_back(L::read_corner(root + "/" + char_limits, name));
      // one ngspice process a cell and corner, all started together
      std::vector<std::vector<std::future<L::Cell>>> jobs(corners_read.size());
      for (size_t k = 0; k < corners_read.size(); ++k)
        for (const auto& name : char_cells) {
          L::Setup s;
          s.root = root;
          s.cell = name;
          s.corner = corners_read[k];
          s.pdk_root = pdk;
          s.ngspice = char_ngspice;
          s.dir = root + "/" + char_dir + "/" + s.corner.name + "/" + name;
          s.slews = L::default_slews();
          s.loads = L::default_loads();
          const auto sc = vardo::netlist::read_subckt(root + "/cells/" + name + "/" + name + ".spice");
          s.netlist = std::filesystem::absolute(root + "/build/extracted/" + name + ".spice").string();
          if (!sc.devices.empty() && !std::filesystem::exists(s.netlist))
            throw L::LibertyError(s.netlist + " is missing: run signoff extract signoff/vardo12.toml " + name);
          if (!sc.bias.empty()) {
            s.bias_netlist = std::filesystem::absolute(root + "/build/extracted/" + sc.bias + ".spice").string();
            if (!std::filesystem::exists(s.bias_netlist))
              throw L::LibertyError(s.bias_netlist + " is missing: run signoff extract signoff/vardo12.toml " + sc.bias);
            // the bias cell on VPWRB, as in the static current bench (R24)
            s.fixture = "xbias";
            for (const auto& port : vardo::netlist::read_subckt(root + "/cells/" + sc.bias + "/" + sc.bias + ".spice").ports)
              s.fixture += " " + (port == "VPWR" ? std::string("VPWRB") : port);
            s.fixture += " " + sc.bias + "\nVpwrb VPWRB 0 " + vardo::text::fmt(s.corner.voltage);
          }
          jobs[k].push_back(std::async(std::launch::async, [s] { return L::characterise(s); }));
        }
      std::string failed;
      std::vector<std::vector<L::Cell>> done(corners_read.size());
      for (size_t k = 0; k < corners_read.size(); ++k)
        for (size_t c = 0; c < jobs[k].size(); ++c) {
          try {
            done[k].push_back(jobs[k][c].get());
          } catch (const std::exception& e) {
            failed += "\n  " + char_cells[c] + " at " + corners_read[k].name + ": " + e.what();
          }
        }
      if (!failed.empty()) throw L::LibertyError("no library written, as cells failed:" + failed);
      std::filesystem::create_directories(root + "/" + char_out);
      for (size_t k = 0; k < corners_read.size(); ++k) {
        if (char_update) {
          const std::string path = root + "/" + char_out + "/vardo12__" + corners_read[k].name + ".lib";
          done[k] = L::replace_cells(L::read_library_file(path).cells, done[k]);
        }
        const auto lib = L::make_library("vardo12", corners_read[k], done[k]);
        const std::string path = root + "/" + char_out + "/" + lib.name + ".lib";
        std::ofstream(path) << L::write(lib);
        std::cout << "vardo char: " << done[k].size() << " cells written to " << path << "\n";
      }
    }
    if (*spec) {
      const auto models = vardo::liberty::specify_models(root, spec_typical, spec_slow, spec_without);
      const auto dir = std::filesystem::path(root) / spec_out;
      std::filesystem::create_directories(dir);
      size_t timed = 0;
      for (const auto& [name, text] : models) {
        std::ofstream out(dir / (name + ".v"));
        out << text;
        if (!out) throw vardo::liberty::LibertyError("cannot write " + (dir / (name + ".v")).string());
        timed += text.find("  specify\n") != std::string::npos;
      }
      std::cout << "vardo specify: models written to " << spec_out << ": " << models.size() << ", with a specify block: " << timed << "\n";
    }
    if (*flop) {
      namespace L = vardo::liberty;
      L::Setup s;
      s.root = root;
      s.cell = vardo::char_seq::kCell;
      if (flop_corner.empty()) throw L::LibertyError("no corner: give --corner or set SIGNOFF_CORNER");
      s.corner = L::read_corner(root + "/" + char_limits, flop_corner);
      s.pdk_root = env("PDK_ROOT");
      s.netlist = flop_netlist;
      s.dir = flop_dir;
      s.slews = {0.05};
      s.loads = {0.005};
      if (flop_lib.empty()) flop_lib = root + "/views/lib/vardo12__" + s.corner.name + ".lib";
      const auto lib = L::read_library_file(flop_lib);
      const auto found = std::find_if(lib.cells.begin(), lib.cells.end(), [&](const L::Cell& c) { return c.name == s.cell; });
      if (found == lib.cells.end()) throw L::LibertyError(flop_lib + ": no cell " + s.cell);
      const auto values = vardo::char_seq::library_constraints(*found, flop_slew);
      size_t misses = 0;
      std::cout << std::setprecision(6) << "slew_ns = " << values.slew << "\n";
      for (const auto& v : vardo::char_seq::check_library(s, {}, values)) {
        std::cout << v.what << "_ns = " << v.value_ns << "\n" << v.what << "_works = " << v.works << "\n" << v.what
                  << "_disturbed = " << v.disturbed << "\n";
        misses += !v.works + !v.disturbed;
      }
      std::cout << "misses = " << misses << "\n";
    }
    if (*layout || *place) {
      const auto r = *place ? vardo::cellgen::place_cell(root, cell, z3, opts) : vardo::cellgen::layout_cell(root, cell, z3);
      std::cout << cell << ": " << r.sites << " sites ("
                << static_cast<double>(r.sites * vardo::tmpl::site_width) / vardo::rules::kDbuPerUm << " um), "
                << (r.proved ? "proved least" : "not proved") << ", z3 " << std::fixed << std::setprecision(1)
                << r.z3_seconds << " s, " << r.placements << (*place ? " placements tried\n" : " placement routed\n");
      if (*place) std::cout << cell << ": place lines written to " << root << "/cells/" << cell << "/" << cell << ".spice\n";
      if (!r.violations.empty())
        std::cout << cell << ": " << r.violations.size() << " violations found by the realiser's check, listed in build/mag/"
                  << cell << ".violations\n";
    }
  } catch (const std::exception& e) {
    std::cerr << "vardo: error: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
