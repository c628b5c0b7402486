#include "vardo/place.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <map>
#include <sstream>

namespace vardo::cellgen {

namespace {

const char kRows[2] = {'n', 'p'};

// The words of a comment line after its '*', or nothing when the line is no comment.
std::vector<std::string> comment_words(const std::string& line) {
  const auto start = line.find_first_not_of(" \t");
  if (start == std::string::npos || line[start] != '*') return {};
  return netlist::words(line.substr(start + 1));
}

bool is_place_line(const std::string& line) {
  const auto w = comment_words(line);
  return w.size() >= 2 && w[0] == "vardo" && w[1] == "place";
}

bool is_directive(const std::string& line) {
  const auto w = comment_words(line);
  return !w.empty() && w[0] == "vardo";
}

bool is_continuation(const std::string& line) {
  const auto start = line.find_first_not_of(" \t");
  return start != std::string::npos && line[start] == '+';
}

bool is_subckt(const std::string& line) {
  auto w = netlist::words(line);
  if (w.empty()) return false;
  std::transform(w[0].begin(), w[0].end(), w[0].begin(), [](unsigned char c) { return std::tolower(c); });
  return w[0] == ".subckt";
}

}  // namespace

Committed read_committed(const Problem& p, const netlist::Subckt& sc) {
  if (sc.place.empty()) throw CellgenError(p.cell + ": no * vardo place lines");
  const netlist::PlaceLine* width = nullptr;
  std::array<const netlist::PlaceLine*, 2> rows = {nullptr, nullptr};
  for (const auto& line : sc.place) {
    if (line.words[0] == "width") width = &line;
    else rows[line.words[0] == "n" ? 0 : 1] = &line;
  }
  const std::string& first = sc.place.front().where;
  if (!width) throw CellgenError(first + ": no * vardo place width line");
  for (int r = 0; r < 2; ++r)
    if (!rows[r]) throw CellgenError(first + ": no * vardo place " + std::string(1, kRows[r]) + " line");

  // WIDTH
  Committed c;
  const std::string& w = width->words.at(1);
  if (w.empty() || w.size() > 4 || w.find_first_not_of("0123456789") != std::string::npos || std::stoi(w) < 1)
    throw CellgenError(width->where + ": width '" + w + "' is not a whole number of sites");
  c.sites = std::stoi(w);

  // ROWS
  const int N = static_cast<int>(p.fingers.size());
  std::map<std::string, int> by_name;
  for (int f = 0; f < N; ++f) by_name[p.fingers[f].device] = f;
  Placement& q = c.place;
  q.column.assign(N, -1);
  q.flip.assign(N, false);
  std::array<std::vector<int>, 2> slot;  // the finger in each column, -1 for none
  std::array<std::vector<char>, 2> mark;  // mark[r][j - 1]: junction j
  for (int r = 0; r < 2; ++r) {
    const auto& line = *rows[r];
    for (size_t i = 1; i < line.words.size(); ++i) {
      const std::string& t = line.words[i];
      if (i % 2 == 0) {
        if (t != "|" && t != "=" && t != "~")
          throw CellgenError(line.where + ": unknown junction mark '" + t + "' (expected |, = or ~ between two columns)");
        mark[r].push_back(t[0]);
        continue;
      }
      if (t == "-") {
        slot[r].push_back(-1);
        continue;
      }
      const bool flip = t.size() > 2 && t.compare(t.size() - 2, 2, "/f") == 0;
      const std::string name = flip ? t.substr(0, t.size() - 2) : t;
      const auto it = by_name.find(name);
      if (it == by_name.end())
        throw CellgenError(line.where + ": column " + std::to_string(slot[r].size()) + " '" + t + "' names no finger of " + p.cell);
      const int f = it->second;
      if (p.fingers[f].row != kRows[r])
        throw CellgenError(line.where + ": " + name + " is a finger of row " + std::string(1, p.fingers[f].row) + ", not of row " +
                           std::string(1, kRows[r]));
      if (q.column[f] >= 0) throw CellgenError(line.where + ": " + name + " is placed twice");
      q.column[f] = static_cast<int>(slot[r].size());
      q.flip[f] = flip;
      slot[r].push_back(f);
    }
    if (mark[r].size() == slot[r].size())
      throw CellgenError(line.where + ": the row ends on the junction mark '" + std::string(1, mark[r].back()) + "'");
  }
  const int K = static_cast<int>(slot[0].size());
  if (static_cast<int>(slot[1].size()) != K)
    throw CellgenError(rows[1]->where + ": row p has " + std::to_string(slot[1].size()) + " columns, row n has " +
                       std::to_string(K) + " (" + rows[0]->where + ")");
  for (int k = 0; k < K; ++k)
    if (slot[0][k] < 0 && slot[1][k] < 0)
      throw CellgenError(rows[0]->where + ": column " + std::to_string(k) + " holds no finger in either row (" + rows[1]->where + ")");
  for (int f = 0; f < N; ++f)
    if (q.column[f] < 0) throw CellgenError(rows[p.fingers[f].row == 'n' ? 0 : 1]->where + ": " + p.fingers[f].device + " is not placed");

  // JUNCTIONS
  q.columns = K;
  q.shared.assign(K + 1, {false, false});
  q.uncontacted.assign(K + 1, {false, false});
  for (int r = 0; r < 2; ++r)
    for (int j = 1; j < K; ++j) {
      const char m = mark[r][j - 1];
      if (m == '|') continue;
      if (slot[r][j - 1] < 0 || slot[r][j] < 0)
        throw CellgenError(rows[r]->where + ": the mark '" + std::string(1, m) + "' between columns " + std::to_string(j - 1) +
                           " and " + std::to_string(j) + " has no finger on one side");
      q.shared[j][r] = true;
      q.uncontacted[j][r] = m == '~';
    }

  // PLACEMENT GROUPS
  for (size_t g = 1; g < p.groups.size(); ++g)
    for (int a : p.groups[g - 1])
      for (int b : p.groups[g])
        if (q.column[a] >= q.column[b])
          throw CellgenError(rows[p.fingers[b].row == 'n' ? 0 : 1]->where + ": " + p.fingers[b].device + " of placement group " +
                             std::to_string(g + 1) + " is not right of " + p.fingers[a].device + " of group " + std::to_string(g));
  return c;
}

std::string place_lines(const Problem& p, const Placement& q, int sites) {
  const int N = static_cast<int>(p.fingers.size());
  if (static_cast<int>(q.column.size()) != N || static_cast<int>(q.flip.size()) != N)
    throw CellgenError(p.cell + ": the placement does not match the problem");
  std::ostringstream out;
  out << "* vardo place width " << sites << "\n";
  for (int r = 0; r < 2; ++r) {
    out << "* vardo place " << kRows[r];
    for (int k = 0; k < q.columns; ++k) {
      if (k > 0) {
        const bool shared = k < static_cast<int>(q.shared.size()) && q.shared[k][r];
        const bool bare = k < static_cast<int>(q.uncontacted.size()) && q.uncontacted[k][r];
        out << " " << (!shared ? "|" : bare ? "~" : "=");
      }
      std::string name = "-";
      for (int f = 0; f < N; ++f)
        if (p.fingers[f].row == kRows[r] && q.column[f] == k) name = p.fingers[f].device + (q.flip[f] ? "/f" : "");
      out << " " << name;
    }
    out << "\n";
  }
  return out.str();
}

std::string replace_place_lines(const std::string& text, const std::string& lines) {
  std::vector<std::string> kept;
  int insert = -1, after_directive = -1, subckt = -1;
  bool in_place = false, in_directive = false;
  for (size_t at = 0; at < text.size();) {
    const size_t nl = text.find('\n', at);
    const size_t end = nl == std::string::npos ? text.size() : nl + 1;
    const std::string line = text.substr(at, end - at);
    at = end;

    // old place lines and their continuations go
    if (in_place && is_continuation(line)) continue;
    in_place = is_place_line(line);
    if (in_place) {
      if (insert < 0) insert = static_cast<int>(kept.size());
      continue;
    }
    kept.push_back(line);
    if (subckt >= 0) continue;
    if (is_subckt(line)) subckt = static_cast<int>(kept.size()) - 1;
    in_directive = is_directive(line) || (in_directive && is_continuation(line));
    if (in_directive) after_directive = static_cast<int>(kept.size());
  }
  if (insert < 0) insert = after_directive >= 0 ? after_directive : subckt;
  if (insert < 0) throw CellgenError("the schematic has no .subckt line to write * vardo place lines before");
  std::string out;
  for (int i = 0; i < static_cast<int>(kept.size()); ++i) {
    if (i == insert) out += lines;
    out += kept[i];
  }
  if (insert == static_cast<int>(kept.size())) {
    if (!out.empty() && out.back() != '\n') out += "\n";
    out += lines;
  }
  return out;
}

}  // namespace vardo::cellgen
