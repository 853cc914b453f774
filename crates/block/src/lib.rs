//! lucil-block: see the README for what this crate does.

/// Entry point for the `lucil` subcommands that this crate serves; `args[0]` is the subcommand.
pub fn cli(args: &[String]) -> anyhow::Result<i32> {
    anyhow::bail!("lucil {}: not built yet", args.first().map(String::as_str).unwrap_or(""))
}
