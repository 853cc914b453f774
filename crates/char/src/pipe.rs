//! One ngspice process in pipe mode (`ngspice -p`): the kit's models and one circuit loaded
//! once, then many runs, each a few commands (`alter`, `tran`, `meas`) written to its standard
//! input and answered on its standard output. One thread (`.spiceinit` in its run folder, as
//! [`lucil_signoff::tools::ngspice_batch`] writes it, and `set num_threads=1`), one run folder a
//! process. Every exchange ends with an `echo` of a marker line that the reader waits for; a
//! process that exits, or that does not answer within the tools' safety stop
//! ([`lucil_signoff::tools::TOOL_TIMEOUT`]), is an error, never a result. Everything the process
//! printed is kept in `ngspice.log` in its folder.

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::mpsc::{channel, Receiver, RecvTimeoutError};
use std::time::{Duration, Instant};

/// What one exchange printed: the `LUCIL name value` figures, the names printed with no value
/// (a failed measurement), and ngspice's error lines.
#[derive(Clone, Debug, Default)]
pub struct Answer {
    pub values: BTreeMap<String, f64>,
    pub failed: Vec<String>,
    pub errors: Vec<String>,
}

impl Answer {
    /// A figure by name; a missing, failed or non-finite one is an error.
    pub fn get(&self, name: &str) -> Result<f64> {
        match self.values.get(name) {
            Some(v) if v.is_finite() => Ok(*v),
            Some(v) => bail!("ngspice reported {name} = {v}, not a number"),
            None if self.failed.iter().any(|f| f == name) => bail!("the measurement {name} failed"),
            None => bail!("ngspice reported no figure {name}"),
        }
    }
    /// A figure that may be missing (a crossing that did not happen): None then.
    pub fn opt(&self, name: &str) -> Option<f64> {
        self.values.get(name).copied().filter(|v| v.is_finite())
    }
}

/// A running `ngspice -p`.
pub struct Pipe {
    child: Child,
    stdin: ChildStdin,
    lines: Receiver<String>,
    log: std::io::BufWriter<std::fs::File>,
    pub dir: PathBuf,
    count: u64,
    /// How many exchanges (runs) this process has answered.
    pub runs: u64,
}

impl Pipe {
    /// Start ngspice in `dir` (made if missing) and source `deck` (a file in `dir`: the kit's
    /// models, the circuit, no `.control` section).
    pub fn start(dir: &Path, deck: &str) -> Result<Pipe> {
        std::fs::create_dir_all(dir).with_context(|| format!("making run folder {}", dir.display()))?;
        std::fs::write(dir.join(".spiceinit"), lucil_signoff::tools::NGSPICE_INIT)?;
        let mut child = Command::new("ngspice")
            .arg("-p")
            .current_dir(dir)
            .env("OMP_NUM_THREADS", "1")
            .env("OMP_WAIT_POLICY", "passive")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .context("starting ngspice -p (is ngspice installed?)")?;
        let stdin = child.stdin.take().ok_or_else(|| anyhow!("no stdin of ngspice"))?;
        let (tx, rx) = channel();
        let out = child.stdout.take().ok_or_else(|| anyhow!("no stdout of ngspice"))?;
        let err = child.stderr.take().ok_or_else(|| anyhow!("no stderr of ngspice"))?;
        let tx2 = tx.clone();
        std::thread::spawn(move || {
            for l in BufReader::new(out).lines() {
                let Ok(l) = l else { break };
                if tx.send(l).is_err() {
                    break;
                }
            }
        });
        std::thread::spawn(move || {
            for l in BufReader::new(err).lines() {
                let Ok(l) = l else { break };
                if tx2.send(l).is_err() {
                    break;
                }
            }
        });
        let log = std::io::BufWriter::new(std::fs::File::create(dir.join("ngspice.log"))?);
        let mut p = Pipe { child, stdin, lines: rx, log, dir: dir.to_path_buf(), count: 0, runs: 0 };
        let a = p.ask(&format!("set num_threads=1\nset noaskquit\nsource {deck}"))?;
        if let Some(e) = a.errors.first() {
            bail!("ngspice -p in {} could not load {deck}: {e} (see ngspice.log there)", dir.display());
        }
        Ok(p)
    }

    /// Send `commands` (lines) and read until their marker; returns what they printed.
    pub fn ask(&mut self, commands: &str) -> Result<Answer> {
        self.count += 1;
        let mark = format!("LUCIL mark {}", self.count);
        let text = format!("{commands}\necho \"{mark}\"\n");
        writeln!(self.log, "=== sent:\n{text}=== answer:")?;
        self.stdin.write_all(text.as_bytes()).and_then(|_| self.stdin.flush()).with_context(|| format!("writing to ngspice in {}", self.dir.display()))?;
        let t0 = Instant::now();
        let mut a = Answer::default();
        loop {
            let left = lucil_signoff::tools::TOOL_TIMEOUT.checked_sub(t0.elapsed()).unwrap_or(Duration::ZERO);
            let l = match self.lines.recv_timeout(left) {
                Ok(l) => l,
                Err(RecvTimeoutError::Timeout) => {
                    let _ = self.log.flush();
                    let _ = self.child.kill();
                    bail!("ngspice in {} did not answer within {} s and was stopped (see ngspice.log there)", self.dir.display(), lucil_signoff::tools::TOOL_TIMEOUT.as_secs());
                }
                Err(RecvTimeoutError::Disconnected) => {
                    let _ = self.log.flush();
                    let st = self.child.wait().ok().and_then(|s| s.code());
                    bail!("ngspice in {} ended (exit {st:?}) before answering (see ngspice.log there)", self.dir.display());
                }
            };
            writeln!(self.log, "{l}")?;
            let t = l.trim();
            if t == mark {
                break;
            }
            if let Some(rest) = t.strip_prefix("LUCIL ") {
                let mut it = rest.split_whitespace();
                let name = it.next().unwrap_or("").to_string();
                match it.next().and_then(|v| v.parse::<f64>().ok()) {
                    Some(v) => {
                        a.values.insert(name, v);
                    }
                    None => a.failed.push(name),
                }
            } else if t.starts_with("Error") || t.contains("could not find a valid modelname") || t.ends_with("failed!") || t.contains("Timestep too small") {
                a.errors.push(t.to_string());
            }
        }
        // one write of the log an exchange (the log is read when a run fails)
        self.log.flush()?;
        self.runs += 1;
        Ok(a)
    }

    /// End the process (`quit`), waiting for it.
    pub fn quit(mut self) -> Result<()> {
        let _ = self.stdin.write_all(b"quit\n");
        let _ = self.stdin.flush();
        let t0 = Instant::now();
        loop {
            if self.child.try_wait()?.is_some() {
                return Ok(());
            }
            if t0.elapsed() > Duration::from_secs(30) {
                let _ = self.child.kill();
                let _ = self.child.wait();
                return Ok(());
            }
            std::thread::sleep(Duration::from_millis(20));
        }
    }
}

impl Drop for Pipe {
    fn drop(&mut self) {
        if let Ok(None) = self.child.try_wait() {
            let _ = self.child.kill();
            let _ = self.child.wait();
        }
    }
}
