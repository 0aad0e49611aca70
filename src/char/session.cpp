// ----------------------------------------------------------------------------
// session.cpp  one ngspice process driven through its pipe
// ----------------------------------------------------------------------------
#include "char/session.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <csignal>

#include <cerrno>
#include <cmath>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

namespace gorvel::chr {

namespace {

bool startsWith(const std::string &text, const std::string &head) { return text.compare(0, head.size(), head) == 0; }

}  // namespace

Session::Session(const std::string &folder, const std::string &deck, unsigned long simulationLimit)
    : folder_(folder), limit_(simulationLimit) {
  {
    std::ofstream out(folder + "/session.sp");
    out << deck;
    if (!out) throw SimulationError("cannot write " + folder + "/session.sp");
  }
  // ngspice that stops early, on a deck it cannot read, closes its end of the pipe; the write
  // after that must fail and be read as the end of the session, not end this process
  std::signal(SIGPIPE, SIG_IGN);
  log_ = std::fopen((folder + "/session.log").c_str(), "w");
  if (!log_) throw SimulationError("cannot write " + folder + "/session.log");

  int toChild[2], fromChild[2];
  if (pipe(toChild) != 0 || pipe(fromChild) != 0) throw SimulationError(std::string("pipe: ") + std::strerror(errno));
  pid_ = fork();
  if (pid_ < 0) throw SimulationError(std::string("fork: ") + std::strerror(errno));
  if (pid_ == 0) {
    dup2(toChild[0], 0);
    dup2(fromChild[1], 1);
    dup2(fromChild[1], 2);
    close(toChild[0]);
    close(toChild[1]);
    close(fromChild[0]);
    close(fromChild[1]);
    if (chdir(folder.c_str()) != 0) _exit(127);
    // ngspice buffers a pipe in blocks, so its output is made line-buffered
    execlp("stdbuf", "stdbuf", "-oL", "-eL", "ngspice", "-p", "session.sp", static_cast<char *>(nullptr));
    _exit(127);
  }
  close(toChild[0]);
  close(fromChild[1]);
  input_ = fdopen(toChild[1], "w");
  output_ = fdopen(fromChild[0], "r");
  if (!input_ || !output_) throw SimulationError("fdopen failed");
}

Session::~Session() {
  if (input_) {
    std::fputs("quit\n", input_);
    std::fclose(input_);
  }
  if (output_) {
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, output_))
      if (log_) std::fputs(buffer, log_);
    std::fclose(output_);
  }
  if (pid_ > 0) waitpid(pid_, nullptr, 0);
  if (log_) std::fclose(log_);
}

double Session::cpuSeconds() const {
  std::ifstream in("/proc/" + std::to_string(pid_) + "/stat");
  std::string text;
  if (pid_ <= 0 || !std::getline(in, text)) return std::nan("");
  // fields after the command name, which is in parentheses and may hold spaces
  auto close = text.rfind(')');
  if (close == std::string::npos) return std::nan("");
  std::istringstream fields(text.substr(close + 2));
  std::string field;
  double user = 0, system = 0;
  for (int index = 3; fields >> field; ++index) {
    if (index == 14) user = std::strtod(field.c_str(), nullptr);
    if (index == 15) {
      system = std::strtod(field.c_str(), nullptr);
      return (user + system) / double(sysconf(_SC_CLK_TCK));
    }
  }
  return std::nan("");
}

void Session::count() {
  if (++simulations_ > limit_)
    throw SimulationError("the session's limit of " + std::to_string(limit_) + " simulations is spent");
}

std::map<std::string, double> Session::run(const std::vector<std::string> &commands, const std::vector<std::string> &wanted,
                                           const std::vector<std::string> &optional) {
  ++batch_;
  std::string marker = "@@done " + std::to_string(batch_);
  for (const auto &command : commands) {
    if (command.find('\n') != std::string::npos) throw std::logic_error("a command with a line break: " + command);
    std::fprintf(input_, "%s\n", command.c_str());
  }
  std::set<std::string> names(wanted.begin(), wanted.end());
  names.insert(optional.begin(), optional.end());
  for (const auto &name : names) std::fprintf(input_, "echo @@value %s $&%s\n", name.c_str(), name.c_str());
  std::fprintf(input_, "destroy all\n");
  std::fprintf(input_, "echo %s\n", marker.c_str());
  std::fflush(input_);

  std::vector<std::string> lines;
  char buffer[8192];
  const unsigned long firstLine = logLines_ + 1;
  while (true) {
    if (!std::fgets(buffer, sizeof buffer, output_))
      throw SimulationError("ngspice ended in batch " + std::to_string(batch_) + "; see " + folder_ + "/session.log:" +
                            std::to_string(firstLine));
    std::fputs(buffer, log_);
    ++logLines_;
    std::string line(buffer);
    while (!line.empty() && (line.back() == '\n' || line.back() == '\r')) line.pop_back();
    lines.push_back(line);
    if (line == marker) break;
  }
  std::fflush(log_);
  return readBatch(lines, marker, wanted, folder_ + "/session.log", firstLine);
}

std::map<std::string, double> readBatch(const std::vector<std::string> &lines, const std::string &marker,
                                        const std::vector<std::string> &wanted, const std::string &where,
                                        unsigned long firstLine) {
  std::map<std::string, double> values;
  std::vector<std::string> problems;
  size_t problemAt = 0;
  bool ended = false;
  for (size_t index = 0; index < lines.size(); ++index) {
    const std::string &line = lines[index];
    if (line == marker) {
      ended = true;
      break;
    }
    if (startsWith(line, "@@value ")) {
      std::istringstream words(line.substr(8));
      std::string name, number, extra;
      words >> name >> number;
      if (name.empty()) throw SimulationError("cannot read '" + line + "' (" + where + ")");
      if (number.empty()) continue;  // no such vector: a measure that failed
      char *end = nullptr;
      double value = std::strtod(number.c_str(), &end);
      if (*end != '\0' || !std::isfinite(value) || (words >> extra))
        throw SimulationError("cannot read '" + line + "' (" + where + ")");
      values[name] = value;
      continue;
    }
    // a failed measure is an answer here; any other error voids the batch
    bool measureFailed = line.find("failed!") != std::string::npos || startsWith(line, "Error: measure ");
    bool noVariable = line.find("no such variable") != std::string::npos;
    if (!measureFailed && !noVariable &&
        (startsWith(line, "Error") || line.find("error:") != std::string::npos || line.find("ERROR") != std::string::npos ||
         line.find("Warning: singular matrix") != std::string::npos || line.find("timestep too small") != std::string::npos)) {
      if (problems.empty()) problemAt = index;
      problems.push_back(line);
    }
  }
  if (!ended) throw SimulationError("the batch has no end marker '" + marker + "' (" + where + ")");
  if (!problems.empty()) {
    std::string at = firstLine > 0 ? where + ":" + std::to_string(firstLine + problemAt) : where;
    throw SimulationError("ngspice: " + problems.front() + " (" + at + ")");
  }
  for (const auto &name : wanted)
    if (!values.count(name)) throw SimulationError("no value for " + name + " (" + where + ")");
  return values;
}

}  // namespace gorvel::chr
